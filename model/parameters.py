"""Model parameters from block runs at the corner that signoff gives."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"

LSB_STEPS_PER_RAMP = 160
RIPPLE_VOLTS = 0.05
BOLTZMANN = 1.380649e-23

# Each phase flip is bisected from 1 LSB either side of zero plate, to 2^-16 of that span, or
# 72 nV. Every step runs two ripple periods and reads the second: at tt four periods gave the
# same flips, and so did eight with an imbalance added to the preamp load.
BISECTION_STEPS = 16
RIPPLE_PERIODS = 2
CHARGE_AMPS = 1e-6

# A bench run's block decks are independent runs, each from its own operating point, so they run
# side by side, each ngspice on one thread. An ngspice of the array or sampling decks holds about
# 0.85 GB, so three at once keep the six model and agreement runs that signoff may start together
# within about 16 GB.
SIDE_BY_SIDE = 3
SLOTS = threading.BoundedSemaphore(SIDE_BY_SIDE)


class ParameterError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ParameterError(f"{name} is not set; run this under signoff")
    return value


def deck_head(title):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    return f"{title}\n.include {header}\n.include {netlist}\n.include {ROOT / 'spice' / 'wires.inc'}\n"


def simulate(name, text, folder):
    """Runs one deck with ngspice in the run folder and returns its log."""
    # Only here is a deck written, so the folder is made here, by whichever deck starts first.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with SLOTS, open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for pattern in (r"^Error", r"simulation\(s\) aborted", r"[Tt]imestep too small"):
        match = re.search(pattern, output, re.MULTILINE)
        if match:
            line = output[match.start():].splitlines()[0]
            raise ParameterError(f"{name}: ngspice reported '{line}', see {log}")
    return output


def run_deck(name, text, folder):
    """Runs one deck and returns its 'parameter' lines."""
    values = {}
    for line in simulate(name, text, folder).splitlines():
        if not line.startswith("parameter "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ParameterError(f"{name}: unreadable line '{line}' in {folder / name}.log")
        try:
            values[fields[1]] = float(fields[2])
        except ValueError:
            raise ParameterError(f"{name}: unreadable value in '{line}' in {folder / name}.log") from None
    return values


def side_by_side(tasks):
    """Runs (function, arguments) tasks in threads and returns their results in order. Every task
    ends before the first error is raised."""
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in tasks]
    return [future.result() for future in futures]


def run_decks(decks, folder):
    """Runs (name, text) decks side by side and returns their 'parameter' lines together."""
    values = {}
    for (name, _), part in zip(decks, side_by_side([(run_deck, (name, text, folder)) for name, text in decks])):
        repeated = sorted(set(values) & set(part))
        if repeated:
            raise ParameterError(f"{name}: {', '.join(repeated)} is read by another deck too")
        values.update(part)
    return values


def require(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise ParameterError(f"{deck}: no value for {', '.join(missing)}")


# ARRAY
def carry_codes(bit):
    """Codes on either side of the carry into a bit, near mid-scale."""
    above = 512 if bit == 9 else 512 + (1 << bit)
    return above - 1, above


# The carries of bits 8 and 7 far out in both halves, so that the gain fit spans -0.9 to +0.9 V.
# They take no part in the steps.
GAIN_CARRIES = {"low_8": 256, "low_7": 128, "high_7": 896}


def array_runs():
    """(name, code below, code above) of every array run, the step runs first."""
    runs = [(str(bit),) + carry_codes(bit) for bit in range(10)]
    return runs + [(name, above - 1, above) for name, above in GAIN_CARRIES.items()]


def array_control(vref, runs=None):
    lsb = 2 * vref / 1024
    lines = [".control", "set num_threads=1", "save v(topp) v(topn)"]
    for name, below, above in array_runs() if runs is None else runs:
        lines.append(f"\n* CARRY {name}, CODES {below} AND {above}")
        lines.append(f"alterparam vd_sample = {(above - 512) * lsb:.9g}")
        for index in range(10):
            lines.append(f"alterparam below_{index} = {(below >> index) & 1}")
            lines.append(f"alterparam above_{index} = {(above >> index) & 1}")
        charged = name == "9"
        lines.append(f"alterparam charge_amps = {CHARGE_AMPS if charged else 0:g}")
        lines += ["reset", f"tran 0.1n {230 if charged else 190}n",
                  "let plate = v(topn) - v(topp)",
                  "meas tran plate_below find plate at=140n",
                  "meas tran plate_above find plate at=180n",
                  f"echo \"parameter plate_below_{name} $&plate_below\"",
                  f"echo \"parameter plate_above_{name} $&plate_above\""]

        # The MSB carry holds code 512 at a zero input, near balance, while a known charge is
        # moved from TOPP to TOPN, which gives the top node's capacitance.
        if charged:
            lines += ["meas tran plate_uncharged find plate at=188n",
                      "meas tran plate_charged find plate at=228n",
                      "echo \"parameter plate_uncharged $&plate_uncharged\"",
                      "echo \"parameter plate_charged $&plate_charged\""]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def array_parameters(folder, vref):
    """The array runs in two decks of alternate carries."""
    runs = array_runs()
    decks = [(f"array_steps_{part}", deck_head("borsar model: array carries")
              + (BLOCKS / "array_steps.sp").read_text() + array_control(vref, runs[part::2]) + ".end\n")
             for part in range(2)]
    return array_values(run_decks(decks, folder), vref)


def array_values(values, vref):
    """Steps, gain fit and top capacitance from the readings of the array runs."""
    runs = array_runs()
    require(values, [f"plate_{side}_{name}" for side in ("below", "above") for name, _, _ in runs]
            + ["plate_uncharged", "plate_charged"], "array_steps")

    # Each carry gives the step of its bit less the steps of every bit below it.
    steps = []
    for bit in range(10):
        carry = values[f"plate_below_{bit}"] - values[f"plate_above_{bit}"]
        steps.append(carry + sum(steps))

    # The plate at code 0 and the input gain are fitted to every reading.
    lsb = 2 * vref / 1024
    rows, targets = [], []
    for name, below, above in runs:
        vd = (above - 512) * lsb
        for side, code in (("below", below), ("above", above)):
            code_sum = sum(steps[index] for index in range(10) if (code >> index) & 1)
            rows.append([1.0, vd])
            targets.append(values[f"plate_{side}_{name}"] + code_sum)
    fit, residuals, rank, _ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(targets), rcond=None)
    if rank != 2:
        raise ParameterError("array_steps: the plate and gain fit is singular")
    result = {"plate_zero": float(fit[0]), "input_gain": float(fit[1])}
    for bit in range(10):
        result[f"bit_step_{bit}"] = steps[bit]
    misfit = numpy.abs(numpy.array(rows) @ fit - numpy.array(targets)).max()
    result["fit_misfit_lsb"] = float(misfit / (fit[1] * lsb))

    # The deck's pulse carries its current for 10 ns, edges included. Each side gets the charge, so
    # the differential plate moves by 2Q/C.
    moved = values["plate_charged"] - values["plate_uncharged"]
    charge = CHARGE_AMPS * 10e-9
    if not moved > 0:
        raise ParameterError(f"array_steps: the plate moved {moved:.4g} V under a charge of "
                             f"{charge:.3g} C a side, so the top node's capacitance can't be read")
    result["top_capacitance"] = 2 * charge / moved
    return result


# COMPARATOR
# Runs 0 and 1 ramp up and down at the corner's supply, and give the threshold.
FLIP_CLASSES = """let plate = v(topn) - v(topp)
let half = v(vdd)[0]/2
let class = 0
while class < 4
  let previous = -1
  let flips = 0
  let flip = 0
  let cycle = class + 1
  while cycle < {cycles}
    let index = floor((cycle*40n + 38n)/0.2n + 0.5)
    let now = 0
    if v(decision)[index] gt half
      let now = 1
    end
    if previous ge 0
      if now ne previous
        let flips = flips + 1
        let before = floor(((cycle - 4)*40n + 20n)/0.2n + 0.5)
        let after = floor((cycle*40n + 20n)/0.2n + 0.5)
        let flip = (plate[before] + plate[after])/2
      end
    end
    let previous = now
    let cycle = cycle + 4
  end
  echo "parameter flip_{run}_$&class $&flip"
  echo "parameter flips_{run}_$&class $&flips"
  let class = class + 1
end
"""

# The phase runs hold each of the four firing classes (firing k, at 40k + 20 ns, is in class
# k mod 4) at its own plate level, at the ripple's mean, without ripple and under ripple that
# rises at 0 and at 20 ns. Each class's level is bisected to its flip.
PHASE_RUNS = (("clean", 0.0, 0.0), ("rising_0", RIPPLE_VOLTS, 0.0), ("rising_20", RIPPLE_VOLTS, 20e-9))


def class_decisions(name):
    """Reads each class's decision in the last ripple period into variable NAME_CLASS."""
    lines = ["linearize v(decision) v(vdd)", "let half = v(vdd)[0]/2"]
    for phase_class in range(4):
        firing = 4 * (RIPPLE_PERIODS - 1) + phase_class
        lines += ["let now = 0",
                  f"if v(decision)[{round((firing * 40 + 38) / 0.2)}] gt half",
                  "  let now = 1",
                  "end",
                  f"set {name}_{phase_class} = \"$&now\""]
    return lines


def phase_control(run, ripple, origin, mean, lsb):
    lines = [f"\n* RUN {run}: PHASE FLIPS",
             "alterparam span = 0", f"alterparam vsupply = {mean:.6g}",
             f"alterparam ripple = {ripple:.6g}", f"alterparam ripple_origin = {origin:.6g}"]
    transient = ["reset", f"tran 0.2n {RIPPLE_PERIODS * 160}n"]
    for phase_class in range(4):
        lines += [f"set low_{phase_class} = {-lsb:.6g}", f"set high_{phase_class} = {lsb:.6g}"]

    # Ends of the bracket
    for end in ("low", "high"):
        lines += [f"alterparam level_{phase_class} = ${end}_{phase_class}" for phase_class in range(4)]
        lines += transient + class_decisions(f"at_{end}")
        lines += [f"echo \"parameter at_{end}_{run}_{phase_class} $at_{end}_{phase_class}\""
                  for phase_class in range(4)]
        lines.append("destroy all")

    # Bisection
    lines.append(f"repeat {BISECTION_STEPS}")
    for phase_class in range(4):
        lines += [f"  let middle = ($low_{phase_class} + $high_{phase_class})/2",
                  f"  set middle_{phase_class} = \"$&middle\"",
                  f"  alterparam level_{phase_class} = $middle_{phase_class}"]
    lines += ["  " + line for line in transient + class_decisions("now")]
    for phase_class in range(4):
        lines += [f"  if $now_{phase_class} eq $at_low_{phase_class}",
                  f"    set low_{phase_class} = \"$middle_{phase_class}\"",
                  "  else",
                  f"    set high_{phase_class} = \"$middle_{phase_class}\"",
                  "  end"]
    lines += ["  destroy all", "end"]
    for phase_class in range(4):
        lines += [f"let flip = ($low_{phase_class} + $high_{phase_class})/2",
                  f"echo \"parameter phase_flip_{run}_{phase_class} $&flip\""]
    return lines


# The comparator's runs in three decks: the two ramps, then two phase runs, then the last phase
# run and the noise estimate, which follows it as it would in one deck (span 0, ripple 0).
COMPARATOR_DECKS = ((0, 1), (2, 3), (4, "noise"))


def comparator_control(vdd, vref, runs=(0, 1, 2, 3, 4, "noise")):
    lsb = 2 * vref / 1024
    mean = min(max(vdd, 1.67), 1.93)
    lines = [".control", "set num_threads=1", "save v(decision) v(topn) v(topp) v(vdd)"]
    for run, direction in enumerate((1, -1)):
        if run not in runs:
            continue
        lines.append(f"\n* RUN {run}: RAMP")
        for name, value in (("direction", direction), ("span", 1), ("ripple", 0), ("vsupply", vdd),
                            ("ripple_origin", 0)):
            lines.append(f"alterparam {name} = {value:.6g}")
        lines += ["reset", "tran 0.2n 6.44u", "linearize v(decision) v(topn) v(topp) v(vdd)"]
        lines.append(FLIP_CLASSES.format(run=run, cycles=LSB_STEPS_PER_RAMP))
        lines.append("destroy all")
    for run, (_, ripple, origin) in enumerate(PHASE_RUNS, start=2):
        if run in runs:
            lines += phase_control(run, ripple, origin, mean, lsb)

    # The latch is clocked, so .noise can't see it. Behind a preamp gain of about 12 its share is
    # small, and the estimate is the preamp's over its own band, plate resistors included.
    if "noise" in runs:
        lines += ["\n* NOISE ESTIMATE",
                  "alterparam span = 0", "alterparam ripple = 0", f"alterparam vsupply = {vdd:.6g}"]
        lines += [f"alterparam level_{phase_class} = 0" for phase_class in range(4)]
        lines += ["reset", "op",
                  "ac dec 20 1meg 10g",
                  "let gain = mag(v(pre_p) - v(pre_n))/mag(v(topn) - v(topp))",
                  "meas ac gain_low find gain at=1meg",
                  "echo \"parameter preamp_gain $&gain_low\"",
                  "set preamp_gain_low = \"$&gain_low\"",
                  "noise v(pre_p, pre_n) vramp_n dec 20 1k 10g",
                  "let noise_input = onoise_total/$preamp_gain_low",
                  "echo \"parameter comparator_noise $&noise_input\""]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def comparator_parameters(folder, vdd, vref):
    decks = [(f"comparator_ripple_{part}", deck_head("borsar model: comparator threshold, ripple and noise")
              + (BLOCKS / "comparator_ripple.sp").read_text() + comparator_control(vdd, vref, runs) + ".end\n")
             for part, runs in enumerate(COMPARATOR_DECKS)]
    return comparator_values(run_decks(decks, folder))


def comparator_values(values):
    """Threshold, noise and ripple shifts from the readings of the comparator runs."""
    phase_runs = range(2, 2 + len(PHASE_RUNS))
    names = (["comparator_noise"]
             + [f"{kind}_{run}_{phase_class}" for kind in ("flip", "flips") for run in (0, 1)
                for phase_class in range(4)]
             + [f"{kind}_{run}_{phase_class}" for kind in ("phase_flip", "at_low", "at_high")
                for run in phase_runs for phase_class in range(4)])
    require(values, names, "comparator_ripple")
    for run in (0, 1):
        for phase_class in range(4):
            count = values[f"flips_{run}_{phase_class}"]
            if count != 1:
                raise ParameterError(f"comparator_ripple: run {run}, phase class {phase_class} "
                                     f"flipped {count:.0f} times on its ramp, not once")
    for run in phase_runs:
        for phase_class in range(4):
            if values[f"at_low_{run}_{phase_class}"] == values[f"at_high_{run}_{phase_class}"]:
                raise ParameterError(f"comparator_ripple: run {run}, phase class {phase_class} "
                                     "decides the same at both ends of its bracket")

    threshold = sum(values[f"flip_{run}_{phase_class}"] for run in (0, 1) for phase_class in range(4)) / 8
    result = {"threshold": threshold, "comparator_noise": values["comparator_noise"]}

    # Class c fires at 40c + 20 ns modulo 160 ns, so its ripple phase is that less the origin. Its
    # shift is its flip under ripple less its own flip without.
    for run, (_, _, origin) in enumerate(PHASE_RUNS[1:], start=3):
        for phase_class in range(4):
            phase = round(40 * phase_class + 20 - origin * 1e9) % 160
            result[f"ripple_shift_{phase // 20}"] = (values[f"phase_flip_{run}_{phase_class}"]
                                                     - values[f"phase_flip_2_{phase_class}"])
    return result


# ALL
def parameters(folder):
    folder = Path(folder)
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))

    array, comparator = side_by_side([(array_parameters, (folder, vref)),
                                      (comparator_parameters, (folder, vdd, vref))])
    result = {**array, **comparator}
    result["temperature"] = float(environment("SIGNOFF_TEMP"))
    return result


NAMES = (["plate_zero", "input_gain"] + [f"bit_step_{bit}" for bit in range(10)]
         + ["threshold", "comparator_noise"] + [f"ripple_shift_{index}" for index in range(8)]
         + ["top_capacitance", "temperature"])


def write_parameters(values, path):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    Path(path).write_text("".join(f"{name} {values[name]:.9g}\n" for name in NAMES))


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in NAMES:
            raise ParameterError(f"{path}, line {number}: unreadable parameter line '{line}'")
        if fields[0] in values:
            raise ParameterError(f"{path}, line {number}: {fields[0]} is given twice")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ParameterError(f"{path}, line {number}: unreadable value '{fields[1]}'") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: no value for {', '.join(missing)}")
    return values


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        values = parameters(folder / "blocks")
        write_parameters(values, folder / "parameters.txt")
    except ParameterError as error:
        print(f"parameters: {error}")
        return 1
    print((folder / "parameters.txt").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
