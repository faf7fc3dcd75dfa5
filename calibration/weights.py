#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
MODEL_SOURCES = ["rtl/clock_gate.sv", "rtl/control.sv", "model/borsar_model.sv", "model/frames_tb.sv"]

VREF = 1.2
LSB = 2 * VREF / 1024
BITS = 10
MAX_CODE_DISTANCE = 512  # a code further from the input lifts a top plate to 2.4 V
PADDING_FRAMES = 2       # the frame after reset and the first one in DAC-force mode are never strobed

# A carry step above 1.5 LSB leaves a code wider than 1.5 LSB whatever the weights, which is more
# than the 0.5 LSB of DNL that dnl_msb allows.
MAX_CARRY_LSB = 1.5

DECISION_LINE = re.compile(r"^frame (\d+) (decision|code) (\d+)$")


class DecisionError(ValueError):
    pass


# CODES AND INPUTS
def input_code(volts):
    return int(min(max(np.floor((volts + VREF) / LSB), 0), 1023))


def transition(code):
    """Ideal input at which code starts, in volts."""
    return -VREF + code * LSB


def check_code_distance(volts, code):
    distance = abs(code - input_code(volts))
    if distance > MAX_CODE_DISTANCE:
        raise ValueError(f"TEST_CODE {code} is {distance} codes from the held input "
                         f"{volts:.6f} V (code {input_code(volts)}), more than {MAX_CODE_DISTANCE}")


# STIMULUS AND DECISIONS
def write_stimulus(path, trials):
    for volts, code in trials:
        check_code_distance(volts, code)
    first_volts, first_code = trials[0]
    with open(path, "w") as handle:
        for _ in range(PADDING_FRAMES):
            handle.write(f"force {first_volts:.9f} {first_code}\n")
        for volts, code in trials:
            handle.write(f"force {volts:.9f} {code}\n")


def read_decisions(path, count):
    """Decisions of forced frames PADDING_FRAMES onwards, in frame order."""
    decisions = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, start=1):
        match = DECISION_LINE.match(line.strip())
        if not match:
            raise DecisionError(f"{path}, line {number}: cannot read '{line.strip()}'")
        frame, kind, value = int(match.group(1)), match.group(2), int(match.group(3))
        if kind == "code":
            raise DecisionError(f"{path}, line {number}: frame {frame} returned a code, "
                                "but every frame was forced")
        if value not in (0, 1):
            raise DecisionError(f"{path}, line {number}: decision {value} is neither 0 nor 1")
        if not PADDING_FRAMES <= frame < PADDING_FRAMES + count:
            raise DecisionError(f"{path}, line {number}: frame {frame} is not a strobed forced frame "
                                f"(frames {PADDING_FRAMES} to {PADDING_FRAMES + count - 1})")
        if frame in decisions:
            word = "contradictory" if decisions[frame] != value else "repeated"
            raise DecisionError(f"{path}, line {number}: {word} decision for frame {frame}")
        decisions[frame] = value

    missing = [frame for frame in range(PADDING_FRAMES, PADDING_FRAMES + count) if frame not in decisions]
    if missing:
        raise DecisionError(f"{path}: no decision for {len(missing)} of {count} frames, "
                            f"the first frame {missing[0]}")
    return np.array([decisions[frame] for frame in range(PADDING_FRAMES, PADDING_FRAMES + count)])


class ModelRunner:
    """Runs the real-number model on a list of (held input, TEST_CODE) trials."""

    def __init__(self, parameters, folder, seed=1, quiet=False):
        self.parameters = os.path.abspath(parameters)
        self.folder = folder
        self.seed = seed
        self.quiet = quiet
        self.runs = 0
        self.frames = 0
        self.program = os.path.join(folder, "frames_tb.vvp")
        command = ["iverilog", "-g2012", "-o", self.program] + [os.path.join(ROOT, source)
                                                               for source in MODEL_SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"the model does not compile:\n{result.stdout}{result.stderr}")

    def __call__(self, trials):
        stimulus = os.path.join(self.folder, f"stimulus_{self.runs}.txt")
        codes = os.path.join(self.folder, f"decisions_{self.runs}.txt")
        write_stimulus(stimulus, trials)
        command = ["vvp", "-n", self.program, f"+parameters={self.parameters}",
                   f"+stimulus={stimulus}", f"+codes={codes}", f"+seed={self.seed + self.runs}"]
        if self.quiet:
            command.append("+quiet")
        result = subprocess.run(command, capture_output=True, text=True)
        self.runs += 1
        self.frames += len(trials) + PADDING_FRAMES
        if result.returncode != 0 or not os.path.exists(codes):
            raise RuntimeError(f"the model run {' '.join(command)} failed:\n{result.stdout}{result.stderr}")
        return read_decisions(codes, len(trials))


# THRESHOLD SEARCH
def bracket_failure(decide, codes, at_low, unbracketed, span_lsb, repeats):
    """Tells a stuck decision from transitions that lie beyond the bracket."""
    ends = votes(decide, [-VREF + 8 * LSB, VREF - 8 * LSB], [512, 512], repeats) > 0.5
    if ends.all():
        return "the decision is stuck at 1: code 512 decides 1 with the held input at both ends of the range"
    if not ends.any():
        return "the decision is stuck at 0: code 512 decides 0 with the held input at both ends of the range"

    failed = np.flatnonzero(unbracketed)
    sides = {"below" if at_low[index] else "above" for index in failed}
    if len(failed) == len(codes) and len(sides) == 1:
        return (f"every code has no transition within {span_lsb:g} LSB of its ideal input: all lie "
                f"{sides.pop()} it, an offset of more than {span_lsb:g} LSB")
    index = failed[0]
    side = "below" if at_low[index] else "above"
    return (f"code {codes[index]} has no transition within {span_lsb:g} LSB of "
            f"{transition(codes[index]):.6f} V: it lies {side} it, and {len(failed)} of "
            f"{len(codes)} codes are out of reach")


def votes(decide, inputs, codes, repeats):
    """Share of decisions 1 for each (input, code) pair."""
    trials = [(volts, code) for volts, code in zip(inputs, codes) for _ in range(repeats)]
    return decide(trials).reshape(len(inputs), repeats).mean(axis=1)


def thresholds(decide, codes, span_lsb=16.0, coarse_repeats=5, fine_repeats=16,
               points=33, widest_lsb=8.0):
    """Held input in volts at which each code's decision turns from 0 to 1."""
    codes = np.asarray(codes)
    low = np.array([transition(code) for code in codes]) - span_lsb * LSB
    high = low + 2 * span_lsb * LSB

    # Bracket
    ends = votes(decide, np.concatenate([low, high]), np.concatenate([codes, codes]), coarse_repeats)
    at_low, at_high = ends[:len(codes)] > 0.5, ends[len(codes):] > 0.5
    for index, code in enumerate(codes):
        if at_low[index] and not at_high[index]:
            raise DecisionError(f"contradictory decisions for code {code}: above the transition at "
                                f"{low[index]:.6f} V and below it at {high[index]:.6f} V")
    unbracketed = at_low == at_high
    if unbracketed.any():
        raise DecisionError(bracket_failure(decide, codes, at_low, unbracketed, span_lsb, coarse_repeats))

    # Bisection by majority
    while np.max(high - low) > LSB / 4:
        middle = (low + high) / 2
        above = votes(decide, middle, codes, coarse_repeats) > 0.5
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)

    # Sweep, widened until both ends are settled
    centre = (low + high) / 2
    half_width = 0.5 * LSB
    while True:
        offsets = np.linspace(-half_width, half_width, points)
        step = offsets[1] - offsets[0]
        inputs = (centre[:, None] + offsets[None, :]).ravel()
        shares = votes(decide, inputs, np.repeat(codes, points), fine_repeats).reshape(len(codes), points)
        if np.all(shares[:, 0] == 0) and np.all(shares[:, -1] == 1):
            break
        if 2 * half_width > widest_lsb * LSB:
            worst = codes[np.argmax((shares[:, 0] > 0) | (shares[:, -1] < 1))]
            raise DecisionError(f"the decisions of code {worst} are still mixed {half_width / LSB:g} LSB "
                                "either side of its transition")
        half_width *= 2

    # The 50 % point is the area above the share of ones, which is unbiased for symmetric noise
    start = centre + offsets[0] - step / 2
    return start + step * np.sum(1 - shares, axis=1)


# WEIGHTS
def weights(decide, tolerance_lsb=1.0, **search):
    """Weights in units (bit k nominal 2^k), the carry steps and the code-0 transition in LSB."""
    below = [2 ** bit - 1 for bit in range(1, BITS)]
    powers = [2 ** bit for bit in range(BITS)]
    codes = [0] + powers + below
    levels = dict(zip(codes, thresholds(decide, codes, **search)))

    unit = {code: (levels[code] - levels[0]) / LSB for code in codes}
    weight = np.array([unit[2 ** bit] for bit in range(BITS)])
    carry = np.array([unit[2 ** bit] - unit[2 ** bit - 1] for bit in range(BITS)])

    # Superposition check: the code below each carry sits at the sum of the weights under it
    for bit in range(2, BITS):
        error = unit[2 ** bit - 1] - weight[:bit].sum()
        if abs(error) > tolerance_lsb:
            raise DecisionError(f"contradictory decisions: the transition of code {2 ** bit - 1} is "
                                f"{error:+.3f} LSB from the sum of the weights of bits 0 to {bit - 1}")

    offset = (levels[0] - transition(0)) / LSB
    return weight, carry, offset


def carry_faults(carry):
    """Notes on carries whose step is negative, and errors on those that no weights can calibrate."""
    notes, errors = [], []
    for bit, step in enumerate(carry):
        if step > MAX_CARRY_LSB:
            errors.append(f"the carry into bit {bit} steps {step:.3f} LSB, so one code spans "
                          f"{step:.3f} LSB of input whatever the weights, and the array can't be "
                          f"calibrated (at most {MAX_CARRY_LSB:g} LSB)")
        elif step < 0:
            notes.append(f"the carry into bit {bit} steps {step:.3f} LSB, so the raw codes are "
                         "not monotonic there, which the weights correct")
    return notes, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitor weights from DAC-force decisions on the model")
    parser.add_argument("--parameters", required=True, help="model parameter file")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--quiet", action="store_true", help="no comparator or kT/C noise")
    parser.add_argument("--work", help="folder for stimulus and decision files (default: a temporary one)")
    arguments = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as scratch:
        folder = arguments.work or scratch
        os.makedirs(folder, exist_ok=True)
        try:
            runner = ModelRunner(arguments.parameters, folder, arguments.seed, arguments.quiet)
            weight, carry, offset = weights(runner)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"weights: {error}", file=sys.stderr)
            return 1

    for bit in range(BITS):
        print(f"weight_{bit} = {weight[bit]:.4f}")
    for bit in range(BITS):
        print(f"carry_step_{bit}_lsb = {carry[bit]:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"frames = {runner.frames}")

    notes, errors = carry_faults(carry)
    for note in notes:
        print(f"note: {note}")
    for error in errors:
        print(f"weights: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
