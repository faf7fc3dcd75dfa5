"""Spectrum of one model record, as the model bench measured it."""

import argparse
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
import sndr as measurement  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="sine_record.txt of a model bench run")
    parser.add_argument("plot", help="PNG to write")
    parser.add_argument("--title", default="borsar model record, comparator noise an estimate from .noise")
    parser.add_argument("--bin", type=int, default=13)
    arguments = parser.parse_args()

    codes = measurement.read_codes(arguments.record)
    value = measurement.sndr(codes, arguments.bin)
    points = len(codes)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power[1:points // 2] *= 2
    full_scale = (1024 / 2) ** 2 * points ** 2 / 2  # one-sided bin power of a full-scale sine
    decibels = 10 * numpy.log10(numpy.maximum(power, 1e-3) / full_scale)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axis = pyplot.subplots(figsize=(7, 3.2))
    frequency = numpy.arange(len(power)) * 1.25 / points
    axis.plot(frequency[1:], decibels[1:], linewidth=0.7)
    axis.set_xlabel("frequency (MHz), fs = 1.25 MHz")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.grid(alpha=0.3)
    axis.set_title(f"{arguments.title}\nSNDR {value:.2f} dB, ENOB {measurement.enob(value):.2f} bits",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.plot, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
