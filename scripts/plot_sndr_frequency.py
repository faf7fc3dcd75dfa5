"""SNDR of the model against input frequency, with whole-converter points beside it."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "analysis"))
import model_bench  # noqa: E402
import run_model  # noqa: E402
import sndr as measurement  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import sine_table  # noqa: E402

# Odd bins are coprime with 1024, and 507 is the last with room for the signal's bins below fs/2.
BINS = (13, 63, 127, 191, 255, 319, 383, 447, 487, 507)
VREF = 1.2


def model_curve(folder, work):
    """SNDR at each bin from the parameters and lag table of one model bench run."""
    parameters = Path(folder) / "parameters.txt"
    lag = Path(folder) / "lag.txt"
    values = []
    for signal_bin in BINS:
        outputs = run_model.run_frames(work, parameters, model_bench.sine_frames(VREF, signal_bin),
                                       seed=model_bench.SEED, ripple=True, name=f"bin_{signal_bin}", lag=lag)
        codes = [outputs[frame][1] for frame in range(1, model_bench.RECORD + 1)]
        values.append(measurement.sndr(codes, signal_bin))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a model bench run (parameters.txt, lag.txt)")
    parser.add_argument("--converter", action="append", default=[],
                        help="CORNER=FOLDER of a sine bench run (make sine), 64 points at 31 fs/64")
    parser.add_argument("--plot", required=True)
    parser.add_argument("--work", default="build/sndr_frequency")
    parser.add_argument("--title", default="borsar SNDR against input frequency, -0.5 dBFS, extracted array\nmodel 1024 points, whole converter 64 points at 31 fs/64")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axis = pyplot.subplots(figsize=(7, 3.4))
    frequency = [signal_bin * 1.25 / 1024 for signal_bin in BINS]
    for run in arguments.runs:
        corner, folder = run.split("=", 1)
        try:
            values = model_curve(folder, Path(arguments.work) / corner)
        except (run_model.ModelError, measurement.RecordError) as error:
            print(f"plot_sndr_frequency: {corner}: {error}")
            return 1
        print(f"{corner}: " + " ".join(f"{signal_bin}:{value:.2f}" for signal_bin, value in zip(BINS, values)))
        axis.plot(frequency, values, marker="o", markersize=3, linewidth=1, label=f"model, {corner}")
    for point in arguments.converter:
        corner, folder = point.split("=", 1)
        try:
            codes = sine_table.read_record(sine_table.only_file(folder, "spec/sine/*/run.log"))
            value = measurement.sinad(codes, sine_table.CYCLES)
        except (OSError, sine_table.TableError, measurement.RecordError) as error:
            print(f"plot_sndr_frequency: {corner}: {error}")
            return 1
        print(f"{corner}: whole converter {value:.2f} dB")
        axis.plot([sine_table.CYCLES / sine_table.RECORD * 1.25], [value], marker="s", linestyle="none",
                  label=f"whole converter, {corner}, 64 points")
    axis.axhline(58, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input frequency (MHz), fs = 1.25 MHz")
    axis.set_ylabel("SNDR (dB)")
    axis.set_ylim(50, 66)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    axis.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.plot, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
