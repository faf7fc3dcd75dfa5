"""Tracking lag of the sampling network at the slope of a full-scale sine at fs/2."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parameters as block_parameters  # noqa: E402
from parameters import ParameterError, environment  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"

SAMPLE_RATE = 1.25e6
SINE_DBFS = -0.5
# One side passes its weak point near 0.9 V at +-0.6 V, and the ends sit near the sine's peaks.
LEVELS = (-1.1, -0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9, 1.1)

# Each run holds the code nearest its level, so the plate is read near balance, where the
# converter decides. At the MSB trial the preamplifier's input capacitance, which falls as the
# pair leaves balance, would change the plate's local gain with the level, and that reads as a
# lag the conversion never sees. The gain comes from two held inputs 8 LSB either side of code 512.
HELD_LSB = 8

# The deck's own step and reltol, and the halved pair that shows they have converged
STEPS = {"normal": ("0.1n", None), "half": ("0.05n", "0.0005")}


def sine_slope(level, vref):
    """Differential slope in V/s of a -0.5 dBFS sine at fs/2 where it passes LEVEL."""
    amplitude = vref * 10 ** (SINE_DBFS / 20)
    return 2 * math.pi * SAMPLE_RATE / 2 * math.sqrt(amplitude ** 2 - level ** 2)


def held_levels(vref):
    lsb = 2 * vref / 1024
    return (-HELD_LSB * lsb, HELD_LSB * lsb)


def nearest_code(level, vref):
    return min(max(round(level / (2 * vref / 1024)) + 512, 0), 1023)


def runs(vref):
    """(name, level, slope, code) of every run, the held levels first."""
    result = [(f"held_{index}", level, 0.0, 512) for index, level in enumerate(held_levels(vref))]
    for index, level in enumerate(LEVELS):
        slope = sine_slope(level, vref)
        code = nearest_code(level, vref)
        result += [(f"ramp_{index}_rise", level, slope, code), (f"ramp_{index}_fall", level, -slope, code)]
    return result


def control(vref, accuracy="normal", part=None):
    """The runs of the deck, or with PART 0 or 1 alternate runs, for two decks side by side."""
    step, reltol = STEPS[accuracy]
    lines = [".control", "set num_threads=1", "save v(topp) v(topn)"]
    if reltol:
        lines.append(f"option reltol={reltol}")
    # ngspice prints six digits, so each plate is printed in mV about VREF.
    for name, level, slope, code in runs(vref) if part is None else runs(vref)[part::2]:
        lines += [f"\n* RUN {name}, CODE {code}",
                  f"alterparam vd_level = {level:.9g}",
                  f"alterparam vd_slope = {slope:.9g}"]
        lines += [f"alterparam bit_{bit} = {(code >> bit) & 1}" for bit in range(10)]
        lines += ["reset", f"tran {step} 110n",
                  "meas tran top_p find v(topp) at=110n",
                  "meas tran top_n find v(topn) at=110n",
                  f"let top_p_mv = (top_p - {vref:.6g})*1000",
                  f"let top_n_mv = (top_n - {vref:.6g})*1000",
                  "let time_points = length(time)",
                  f"echo \"parameter {name}_p $&top_p_mv\"",
                  f"echo \"parameter {name}_n $&top_n_mv\"",
                  f"echo \"parameter {name}_points $&time_points\"",
                  "destroy all"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def tracking_values(values, vref):
    """Lag at each level, its spread as an error in LSB, and the lag of each side."""
    names = [f"{name}_{side}" for name, _, _, _ in runs(vref) for side in "pn"]
    block_parameters.require(values, names + [f"{name}_points" for name, _, _, _ in runs(vref)], "sampling_lag")
    points = sum(values[f"{name}_points"] for name, _, _, _ in runs(vref))
    values = {name: value * 1e-3 for name, value in values.items() if not name.endswith("_points")}

    # Plate gains from the held levels, differential and of each side on its own input
    low, high = held_levels(vref)
    plate = {name: values[f"{name}_n"] - values[f"{name}_p"] for name, _, _, _ in runs(vref)}
    gain = (plate["held_1"] - plate["held_0"]) / (high - low)
    side_gain = {side: (values[f"held_1_{side}"] - values[f"held_0_{side}"]) / (sign * (high - low) / 2)
                 for side, sign in (("p", 1), ("n", -1))}
    if not gain > 0.3:
        raise ParameterError(f"sampling_lag: the plate gain reads {gain:.4g}, so the held runs are wrong")

    # A rising ramp is read low by its slope times the lag, and a falling ramp high.
    lags, side_lags = [], []
    for index, level in enumerate(LEVELS):
        slope = sine_slope(level, vref)
        rise, fall = plate[f"ramp_{index}_rise"], plate[f"ramp_{index}_fall"]
        lags.append((fall - rise) / (2 * gain * slope))
        for side, sign in (("p", 1), ("n", -1)):
            rise = values[f"ramp_{index}_rise_{side}"]
            fall = values[f"ramp_{index}_fall_{side}"]
            side_lags.append((side, vref / 2 + sign * level / 2,
                              (fall - rise) / (2 * side_gain[side] * sign * slope / 2)))

    # The mean lag is a pure delay of the sampling instant.
    delay = sum(lags) / len(lags)
    lsb = 2 * vref / 1024
    errors = []
    for level, lag in zip(LEVELS, lags):
        error = (lag - delay) * sine_slope(level, vref) / lsb
        errors += [(level, "rise", -error), (level, "fall", error)]
    table = [(side, volts, lag - delay) for side, volts, lag in side_lags]
    return {"gain": gain, "delay": delay, "lags": lags, "errors": errors, "table": table, "points": points}


def tracking(folder, vref, accuracy="normal"):
    """The runs in two decks side by side, each run from its own operating point."""
    decks = [(f"sampling_lag_{accuracy}_{part}",
              block_parameters.deck_head("borsar model: tracking lag of the sampling network")
              + (BLOCKS / "sampling_lag.sp").read_text() + control(vref, accuracy, part) + ".end\n")
             for part in range(2)]
    values = block_parameters.run_decks(decks, Path(folder))
    return tracking_values(values, vref)


def write_lag(result, path):
    """Each side's lag less the mean, in ns, at that side's own input voltage."""
    lines = [f"{side} {volts:.6f} {lag * 1e9:.6f}\n" for side, volts, lag in sorted(result["table"])]
    Path(path).write_text("".join(lines))


def report(result):
    print(f"tracking_gain_plate_per_input = {result['gain']:.4f}")
    print(f"tracking_delay_ns = {result['delay'] * 1e9:.4f}")
    print(f"tracking_time_points = {result['points']:.0f}")
    print("lag by level, less the mean (ns): " + " ".join(
        f"{level:+.1f}:{(lag - result['delay']) * 1e9:+.4f}" for level, lag in zip(LEVELS, result["lags"])))
    for level, direction, error in result["errors"]:
        print(f"tracking at {level:+.1f} V {direction}: {error:+.4f} LSB")
        print(f"tracking_error_lsb = {abs(error):.4f}")


def main():
    accuracy = "half" if "--half" in sys.argv[1:] else "normal"
    folder = Path(environment("SIGNOFF_DIR")) / "blocks"
    try:
        result = tracking(folder, float(environment("SIGNOFF_VREF")), accuracy)
    except ParameterError as error:
        print(f"tracking: {error}")
        return 1
    write_lag(result, folder.parent / "lag.txt")
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
