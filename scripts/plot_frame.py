#!/usr/bin/env python3
"""Plots the waveform bench's first converted frames from its wrdata file."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            values = line.split()
            if len(values) != len(names):
                raise ValueError(f"{path}: a row has {len(values)} values for {len(names)} names")
            for name, value in zip(names, values):
                columns[name].append(float(value))
    if not columns or not columns[names[0]]:
        raise ValueError(f"{path}: no data")
    return columns


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: plot_frame.py FRAMES_TXT OUTPUT_PNG TITLE")
    data = read(argv[1])
    time_us = [t * 1e6 for t in data["time"]]
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True)

    axes[0].plot(time_us, data["v(xadc.topp)"], label="TOPP")
    axes[0].plot(time_us, data["v(xadc.topn)"], label="TOPN")
    axes[0].plot(time_us, data["v(vinp)"], label="VINP", linewidth=0.8)
    axes[0].plot(time_us, data["v(vinn)"], label="VINN", linewidth=0.8)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7, ncol=4)

    axes[1].plot(time_us, data["v(xadc.xcdac.bp9)"], label="P bit 9 bottom plate")
    axes[1].plot(time_us, data["v(xadc.xcdac.bn9)"], label="N bit 9 bottom plate")
    axes[1].plot(time_us, data["v(xadc.sin)"], label="input switches", linewidth=0.8)
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=7, ncol=3)

    axes[2].plot(time_us, data["v(xadc.pre_p)"], label="preamp out P")
    axes[2].plot(time_us, data["v(xadc.pre_n)"], label="preamp out N")
    axes[2].plot(time_us, data["v(xadc.decision)"], label="decision", linewidth=0.8)
    axes[2].plot(time_us, data["v(xadc.lclk)"], label="latch clock", linewidth=0.6)
    axes[2].plot(time_us, data["v(xadc.amp)"], label="tail switch", linewidth=0.6)
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right", fontsize=7, ncol=5)

    figure.suptitle(argv[3], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)


if __name__ == "__main__":
    main(sys.argv)
