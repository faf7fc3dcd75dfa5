"""SNDR of the borsar model with parameters from block runs at the corner."""

import math
import os
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "analysis"))
import parameters as block_parameters  # noqa: E402
import run_model  # noqa: E402
import sndr as measurement  # noqa: E402
import tracking  # noqa: E402

RECORD = 1024
SIGNAL_BIN = 13
NYQUIST_BIN = 487
LEVEL_DBFS = -0.5
PHASE = 0.3
SEED = 1
SAMPLE_RATE = 1.25e6


def sine_frames(vref, signal_bin=SIGNAL_BIN):
    """A coherent sine with each sample's slope, after the frame that follows reset."""
    amplitude = vref * 10 ** (LEVEL_DBFS / 20)
    radians = 2 * math.pi * signal_bin / RECORD
    frames = [("normal", 0.0, 0)]
    for index in range(RECORD):
        volts = amplitude * math.sin(radians * index + PHASE)
        slope = amplitude * radians * SAMPLE_RATE * math.cos(radians * index + PHASE)
        frames.append(("normal", volts, 0, slope))
    return frames


def record(outputs, folder, name):
    """The codes of frames 1 to RECORD, or None when one is missing."""
    missing = [frame for frame in range(1, RECORD + 1)
               if outputs.get(frame, ("", 0))[0] != "code"]
    if missing:
        print(f"model: no code in the {name} record for {len(missing)} frames, first {missing[0]}")
        return None
    codes = [outputs[frame][1] for frame in range(1, RECORD + 1)]
    (folder / f"{name}_record.txt").write_text("".join(f"{code}\n" for code in codes))
    return codes


def carry_dnl(values, vref):
    """DNL of the carry into each bit: its step less the lower steps, less one LSB."""
    unit = values["input_gain"] * 2 * vref / 1024
    steps = [values[f"bit_step_{bit}"] for bit in range(10)]
    return [(steps[bit] - sum(steps[:bit])) / unit - 1 for bit in range(10)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ["SIGNOFF_VREF"])
    try:
        # The block decks and the sampling network's decks run side by side, and so do the records.
        # The sampling network's decks are the longest, so they are started first.
        lag, values = block_parameters.side_by_side([
            (tracking.tracking, (folder / "blocks", vref)),
            (block_parameters.parameters, (folder / "blocks",))])
        parameter_file = folder / "parameters.txt"
        block_parameters.write_parameters(values, parameter_file)
        lag_file = folder / "lag.txt"
        tracking.write_lag(lag, lag_file)
        outputs, nyquist = block_parameters.side_by_side([
            (partial(run_model.run_frames, seed=SEED, ripple=True, name=name, lag=lag_file),
             (folder, parameter_file, sine_frames(vref, signal_bin)))
            for name, signal_bin in (("sine", SIGNAL_BIN), ("nyquist", NYQUIST_BIN))])
    except (block_parameters.ParameterError, run_model.ModelError) as error:
        print(f"model: {error}")
        return 1

    # BLOCK FIGURES
    lsb = 2 * vref / 1024
    unit = values["input_gain"] * lsb
    print("note: the comparator noise is an estimate from .noise, because ngspice has no periodic "
          "noise analysis and its devices are silent in transient")
    print(f"comparator_noise_uv = {values['comparator_noise'] / values['input_gain'] * 1e6:.2f}")
    print(f"msb_weight_lsb = {values['bit_step_9'] / unit:.3f}")
    print(f"gain_plate_per_input = {values['input_gain']:.4f}")
    print(f"array_fit_misfit_lsb = {values['fit_misfit_lsb']:.4f}")
    print(f"top_capacitance_pf = {values['top_capacitance'] * 1e12:.3f}")

    # Every carry is printed under one name, so that sign-off judges each.
    carries = carry_dnl(values, vref)
    print("carry DNL into bits 0 to 9 (LSB): " + " ".join(f"{dnl:+.3f}" for dnl in carries))
    for dnl in carries:
        print(f"carry_dnl_lsb = {abs(dnl):.3f}")

    shifts = [values[f"ripple_shift_{index}"] / unit for index in range(8)]
    print("ripple threshold shift by phase, 0 to 140 ns (LSB): "
          + " ".join(f"{shift:+.6f}" for shift in shifts))
    print(f"ripple_shift_max_lsb = {max(abs(shift) for shift in shifts):.6f}")
    tracking.report(lag)

    # RECORDS
    codes = record(outputs, folder, "sine")
    nyquist_codes = record(nyquist, folder, "nyquist")
    if codes is None or nyquist_codes is None:
        return 1
    try:
        value = measurement.sndr(codes, SIGNAL_BIN)
        nyquist_value = measurement.sndr(nyquist_codes, NYQUIST_BIN)
    except measurement.RecordError as error:
        print(f"model: the SNDR measurement failed: {error}")
        return 1
    print(f"sndr_db = {value:.3f}")
    print(f"enob_bits = {measurement.enob(value):.3f}")
    at_zero, at_full_scale = measurement.end_counts(codes)
    print(f"codes_at_0 = {at_zero}")
    print(f"codes_at_1023 = {at_full_scale}")
    print(f"sndr_nyquist_db = {nyquist_value:.3f}")
    print(f"enob_nyquist_bits = {measurement.enob(nyquist_value):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
