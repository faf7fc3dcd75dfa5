"""Noise budget at -0.5 dBFS from the parameters of model bench runs, one file per corner."""

import argparse
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "analysis"))
import model_bench  # noqa: E402
import parameters  # noqa: E402
import run_model  # noqa: E402
import sndr as measurement  # noqa: E402


def record_noise_mv(codes, signal_rms):
    value = measurement.sndr(codes, model_bench.SIGNAL_BIN)
    return signal_rms / 10 ** (value / 20) * 1e3, value


def budget(path, folder, vref):
    frames = model_bench.sine_frames(vref)
    signal_rms = vref * 10 ** (model_bench.LEVEL_DBFS / 20) / math.sqrt(2)
    lsb = 2 * vref / 1024
    values = parameters.read_parameters(path)
    gain = values["input_gain"]
    lag = path.parent / "lag.txt"

    # QUANTISATION ON THIS RECORD
    ideal = numpy.floor((numpy.array([frame[1] for frame in frames[1:]]) + vref) / lsb)
    quantisation, _ = record_noise_mv(ideal, signal_rms)

    # ARRAY, MODEL WITH NOISE AND RIPPLE OFF
    outputs = run_model.run_frames(folder, path, frames, quiet=True, name="static", lag=lag)
    static, _ = record_noise_mv([outputs[frame][1] for frame in range(1, len(frames))], signal_rms)

    # WHOLE MODEL, AS THE MODEL BENCH RUNS IT
    outputs = run_model.run_frames(folder, path, frames, seed=model_bench.SEED, ripple=True, name="full",
                                   lag=lag)
    total, total_db = record_noise_mv([outputs[frame][1] for frame in range(1, len(frames))], signal_rms)

    # The comparator, kT/C and ripple terms sit at the top plates and are referred to the input.
    kt_c = math.sqrt(2 * parameters.BOLTZMANN * (values["temperature"] + 273.15) / values["top_capacitance"])
    terms = {
        "quantisation": quantisation,
        "comparator": values["comparator_noise"] / gain * 1e3,
        "kt_c": kt_c / gain * 1e3,
        "array": math.sqrt(max(static ** 2 - quantisation ** 2, 0.0)),
        "supply": math.sqrt(sum((values[f"ripple_shift_{index}"] / gain * 1e3) ** 2 for index in range(8)) / 8),
    }
    terms["root_sum_of_squares"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["model"] = total
    return terms, total_db


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=parameters.txt of a model bench run, lag.txt beside it")
    parser.add_argument("--folder", default="build/noise_budget")
    parser.add_argument("--vref", type=float, default=1.2)
    arguments = parser.parse_args()

    for run in arguments.runs:
        corner, path = run.split("=", 1)
        try:
            terms, total_db = budget(Path(path).resolve(), Path(arguments.folder) / corner, arguments.vref)
        except (parameters.ParameterError, run_model.ModelError, measurement.RecordError) as error:
            print(f"noise_budget: {corner}: {error}")
            return 1
        listed = " ".join(f"{name} {value:.4f}" for name, value in terms.items())
        print(f"{corner} (mV rms): {listed}; model SNDR {total_db:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
