"""DNL and INL of the borsar model from a slow ramp, with the parameters of one model run."""

import argparse
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

CODES = 1024


def ramp_frames(vref, per_code):
    lsb = 2 * vref / CODES
    count = CODES * per_code
    # The ramp starts half an LSB below full scale and ends half an LSB above it, so the end codes
    # get as many hits as the others would.
    volts = -vref - lsb / 2 + (numpy.arange(count) + 0.5) * (CODES + 1) * lsb / count
    return [("normal", 0.0, 0)] + [("normal", float(value), 0) for value in volts]


def linearity(codes):
    histogram = numpy.bincount(codes, minlength=CODES).astype(float)
    inner = histogram[1:-1]
    if (inner == 0).any():
        missing = numpy.flatnonzero(histogram == 0)
        print(f"missing codes: {missing.tolist()[:20]}")
    dnl = inner / inner.mean() - 1
    inl = numpy.cumsum(dnl)
    inl = inl - numpy.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.txt written by a model bench run")
    parser.add_argument("folder", help="work folder")
    parser.add_argument("--vref", type=float, default=1.2)
    parser.add_argument("--per-code", type=int, default=16)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    frames = ramp_frames(arguments.vref, arguments.per_code)
    outputs = run_model.run_frames(folder, Path(arguments.parameters).resolve(), frames,
                                   seed=arguments.seed, name="ramp")
    codes = [outputs[frame][1] for frame in range(1, len(frames)) if frame in outputs]
    if len(codes) != len(frames) - 1:
        print(f"model_ramp: {len(frames) - 1 - len(codes)} frames gave no code")
        return 1
    dnl, inl = linearity(numpy.array(codes))
    print(f"dnl_max_lsb = {numpy.abs(dnl).max():.3f}")
    print(f"inl_max_lsb = {numpy.abs(inl).max():.3f}")

    if arguments.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
        figure, axes = pyplot.subplots(2, 1, figsize=(7, 4.2), sharex=True)
        code_axis = numpy.arange(1, CODES - 1)
        axes[0].plot(code_axis, dnl, linewidth=0.6)
        axes[0].set_ylabel("DNL (LSB)")
        axes[1].plot(code_axis, inl, linewidth=0.8, color="tab:red")
        axes[1].set_ylabel("INL (LSB)")
        axes[1].set_xlabel("code")
        for axis in axes:
            axis.grid(alpha=0.3)
        axes[0].set_title(arguments.title, fontsize=9)
        figure.tight_layout()
        figure.savefig(arguments.plot, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
