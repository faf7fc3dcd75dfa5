#!/usr/bin/env python3
import argparse
import math
import re
import sys

import numpy as np

POINTS = 1024
SIGNAL_HALF_WIDTH = 3  # bins either side of the fundamental
FULL_SCALE = 1023

CODE_LINE = re.compile(r"^\s*(?:frame\s+(\d+)\s+code\s+)?(\d+)\s*$")


class RecordError(ValueError):
    pass


def read_codes(path, points=POINTS):
    """Codes from a file of one code a line, bare or as "frame N code C"."""
    with open(path) as handle:
        text = handle.read()
    if text and not text.endswith("\n"):
        raise RecordError(f"{path}: the last line has no line end, so the record is truncated")

    codes = []
    frames = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = CODE_LINE.match(line)
        if not match:
            raise RecordError(f"{path}, line {number}: cannot read '{line.strip()}' as a code")
        code = int(match.group(2))
        if code > FULL_SCALE:
            raise RecordError(f"{path}, line {number}: code {code} is above {FULL_SCALE}")
        if match.group(1) is not None:
            frames.append(int(match.group(1)))
        codes.append(code)

    # Frame numbers, where given, must run on without a gap
    if frames:
        if len(frames) != len(codes):
            raise RecordError(f"{path}: some lines carry a frame number and some do not")
        gaps = [index for index in range(1, len(frames)) if frames[index] != frames[index - 1] + 1]
        if gaps:
            index = gaps[0]
            raise RecordError(f"{path}: frame {frames[index]} follows frame {frames[index - 1]}, "
                              "so frames are missing")

    if len(codes) != points:
        raise RecordError(f"{path}: the record holds {len(codes)} codes, not {points}")
    return np.array(codes, dtype=float)


def check_record(codes, fundamental_bin, half_width=SIGNAL_HALF_WIDTH):
    points = len(codes)
    if points != POINTS:
        raise RecordError(f"the record holds {points} codes, not {POINTS}")
    nan = int(np.isnan(codes).sum())
    if nan:
        raise RecordError(f"the record holds {nan} NaN values, the first at index "
                          f"{int(np.flatnonzero(np.isnan(codes))[0])}")
    infinite = int(np.isinf(codes).sum())
    if infinite:
        raise RecordError(f"the record holds {infinite} infinite values, the first at index "
                          f"{int(np.flatnonzero(np.isinf(codes))[0])}")
    if np.all(codes == codes[0]):
        raise RecordError(f"the record is constant at {codes[0]:g}, so it holds no signal")

    # A bin that shares a factor with the record length visits only a few phases of the sine, so
    # the record tests few codes and its quantisation error is not the converter's.
    common = math.gcd(fundamental_bin, points)
    if common != 1:
        raise RecordError(f"fundamental bin {fundamental_bin} shares the factor {common} with "
                          f"{points}, so the record repeats after {points // common} codes")
    if not half_width < fundamental_bin < points // 2 - half_width:
        raise RecordError(f"fundamental bin {fundamental_bin} leaves no room for its "
                          f"{half_width} bins either side below Nyquist")


def sndr(codes, fundamental_bin, half_width=SIGNAL_HALF_WIDTH):
    """SNDR in dB of a coherent record, rectangular window."""
    codes = np.asarray(codes, dtype=float)
    points = len(codes)
    check_record(codes, fundamental_bin, half_width)

    # One-sided power, DC and Nyquist counted once
    spectrum = np.fft.rfft(codes)
    power = np.abs(spectrum) ** 2
    power[1:points // 2] *= 2.0

    largest = 1 + int(np.argmax(power[1:]))
    if largest != fundamental_bin:
        raise RecordError(f"the largest bin is {largest}, not the fundamental's bin {fundamental_bin}")

    signal_bins = np.zeros(len(power), dtype=bool)
    signal_bins[fundamental_bin - half_width:fundamental_bin + half_width + 1] = True
    signal = power[signal_bins].sum()
    noise = power[1:][~signal_bins[1:]].sum()
    if noise <= 0.0:
        raise RecordError("the record has no noise or distortion at all, so its SNDR is unbounded")
    return 10.0 * np.log10(signal / noise)


# The fit takes three degrees of freedom out of the residual, which lifts the figure of a short record.
# An ideal 10-bit quantiser at -0.5 dBFS reads 61.4, 61.8 and 63.4 dB on average at 1024, 64 and
# 16 samples, with a spread of 0.1, 0.8 and 2.6 dB over phases and frequencies, so shorter records
# are refused.
FIT_MINIMUM = 16


def sine_fit(record, cycles):
    """Three-parameter least-squares fit at a known frequency (IEEE 1241).

    The frequency is `cycles` whole cycles in the record. Returns the amplitude, the phase in radians
    of a cosine, the offset, and the residual.
    """
    record = np.asarray(record, dtype=float)
    points = len(record)
    if points < FIT_MINIMUM:
        raise RecordError(f"the record holds {points} samples, fewer than the {FIT_MINIMUM} that a sine fit needs")
    finite = np.isfinite(record)
    if not finite.all():
        raise RecordError(f"the record holds {int((~finite).sum())} non-finite values, the first at index "
                          f"{int(np.flatnonzero(~finite)[0])}")
    if np.all(record == record[0]):
        raise RecordError(f"the record is constant at {record[0]:g}, so it holds no signal")

    # Only whole cycles, coprime with the length and below half of it, visit N distinct phases
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise RecordError(f"{cycles!r} cycles is not a whole number, so the record is not coherent")
    cycles = int(cycles)
    if not 0 < cycles < points / 2:
        raise RecordError(f"{cycles} cycles in {points} samples is not between 0 and half the record")
    common = math.gcd(cycles, points)
    if common != 1:
        raise RecordError(f"{cycles} cycles shares the factor {common} with {points}, so the record "
                          f"repeats after {points // common} samples")

    angle = 2 * np.pi * cycles * np.arange(points) / points
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(points)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, record, rcond=None)
    residual = record - basis @ np.array([cosine, sine, offset])
    return math.hypot(cosine, sine), math.atan2(-sine, cosine), float(offset), residual


def sinad(record, cycles):
    """SINAD in dB from a sine fit: the fitted sine's rms over the residual's rms."""
    amplitude, _, _, residual = sine_fit(record, cycles)
    noise = math.sqrt(np.mean(residual ** 2))
    if noise == 0.0:
        raise RecordError("the record fits the sine exactly, so its SINAD is unbounded")
    return 20.0 * math.log10(amplitude / math.sqrt(2) / noise)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def end_counts(codes):
    """Codes at 0 and at full scale."""
    codes = np.asarray(codes)
    return int(np.sum(codes == 0)), int(np.sum(codes == FULL_SCALE))


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and ENOB of a 1024-point record of codes")
    parser.add_argument("codes", help="file of codes, one a line, or frame lines as the model writes them")
    parser.add_argument("--bin", type=int, default=13, help="bin of the fundamental (default 13)")
    arguments = parser.parse_args(argv)

    try:
        codes = read_codes(arguments.codes)
        value = sndr(codes, arguments.bin)
    except (OSError, RecordError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.3f}")
    print(f"enob_bits = {enob(value):.3f}")
    at_zero, at_full_scale = end_counts(codes)
    print(f"codes_at_0 = {at_zero}")
    print(f"codes_at_{FULL_SCALE} = {at_full_scale}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
