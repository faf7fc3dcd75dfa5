"""Model parameters from block runs at the corner that signoff gives."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"

LSB_STEPS_PER_RAMP = 160
RIPPLE_VOLTS = 0.05
GAIN_INPUT_VOLTS = 0.9

# MIM unit at each cap corner: 2 fF/um2 on (1.5 + 0.15) um squared, scaled as the kit's corners
# scale it. Only kT/C uses it, which is 0.04 mV at 85 C.
UNIT_FARADS = {"high": 6.79e-15, "low": 4.31e-15}
UNIT_FARADS_TYPICAL = 5.45e-15
UNITS_A_SIDE = 1024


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
    return f"{title}\n.include {header}\n.include {netlist}\n"


def simulate(name, text, folder):
    """Runs one deck with ngspice in the run folder and returns its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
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


def require(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise ParameterError(f"{deck}: no value for {', '.join(missing)}")


# ARRAY
def carry_codes(bit):
    """Codes on either side of the carry into a bit, near mid-scale."""
    above = 512 if bit == 9 else 512 + (1 << bit)
    return above - 1, above


def array_control(vref):
    lsb = 2 * vref / 1024
    lines = [".control", "set num_threads=1", "save v(topp) v(topn)"]
    for bit in range(10):
        below, above = carry_codes(bit)
        lines.append(f"\n* CARRY INTO BIT {bit}")
        lines.append(f"alterparam vd_sample = {(above - 512) * lsb:.9g}")
        for index in range(10):
            lines.append(f"alterparam below_{index} = {(below >> index) & 1}")
            lines.append(f"alterparam above_{index} = {(above >> index) & 1}")
        lines += ["reset", "tran 0.1n 190n",
                  "let plate = v(topn) - v(topp)",
                  "meas tran plate_below find plate at=140n",
                  "meas tran plate_above find plate at=180n",
                  f"echo \"parameter plate_below_{bit} $&plate_below\"",
                  f"echo \"parameter plate_above_{bit} $&plate_above\""]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def array_parameters(folder, vref):
    text = (deck_head("borsar model: array carries") + (BLOCKS / "array_steps.sp").read_text()
            + array_control(vref) + ".end\n")
    values = run_deck("array_steps", text, folder)
    require(values, [f"plate_{side}_{bit}" for side in ("below", "above") for bit in range(10)],
            "array_steps")

    # Each carry gives the step of its bit less the steps of every bit below it.
    steps = []
    for bit in range(10):
        carry = values[f"plate_below_{bit}"] - values[f"plate_above_{bit}"]
        steps.append(carry + sum(steps))

    # The plate at code 0 and the input gain are fitted to all twenty readings.
    lsb = 2 * vref / 1024
    rows, targets = [], []
    for bit in range(10):
        for side, code in zip(("below", "above"), carry_codes(bit)):
            vd = (carry_codes(bit)[1] - 512) * lsb
            code_sum = sum(steps[index] for index in range(10) if (code >> index) & 1)
            rows.append([1.0, vd])
            targets.append(values[f"plate_{side}_{bit}"] + code_sum)
    fit, residuals, rank, _ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(targets), rcond=None)
    if rank != 2:
        raise ParameterError("array_steps: the plate and gain fit is singular")
    result = {"plate_zero": float(fit[0]), "input_gain": float(fit[1])}
    for bit in range(10):
        result[f"bit_step_{bit}"] = steps[bit]
    misfit = numpy.abs(numpy.array(rows) @ fit - numpy.array(targets)).max()
    result["fit_misfit_lsb"] = float(misfit / (fit[1] * lsb))
    return result


# COMPARATOR
# Runs 0 and 1 ramp up and down at the corner's supply, run 2 ramps up at the ripple's mean, and
# runs 3 and 4 ramp up under ripple that rises at 0 and 20 ns.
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


def comparator_control(vdd):
    mean = min(max(vdd, 1.67), 1.93)
    settings = [
        {"direction": 1, "ripple": 0, "vsupply": vdd, "ripple_origin": 0},
        {"direction": -1, "ripple": 0, "vsupply": vdd, "ripple_origin": 0},
        {"direction": 1, "ripple": 0, "vsupply": mean, "ripple_origin": 0},
        {"direction": 1, "ripple": RIPPLE_VOLTS, "vsupply": mean, "ripple_origin": 0},
        {"direction": 1, "ripple": RIPPLE_VOLTS, "vsupply": mean, "ripple_origin": 20e-9},
    ]
    lines = [".control", "set num_threads=1", "save v(decision) v(topn) v(topp) v(vdd)"]
    for run, setting in enumerate(settings):
        lines.append(f"\n* RUN {run}")
        for name, value in setting.items():
            lines.append(f"alterparam {name} = {value:.6g}")
        lines += ["reset", "tran 0.2n 6.44u", "linearize v(decision) v(topn) v(topp) v(vdd)"]
        lines.append(FLIP_CLASSES.format(run=run, cycles=LSB_STEPS_PER_RAMP))

    # The latch is clocked, so .noise can't see it. Behind a preamp gain of about 12 its share is
    # small, and the estimate is the preamp's over its own band, plate resistors included.
    lines += ["* NOISE ESTIMATE",
              "alterparam ripple = 0", f"alterparam vsupply = {vdd:.6g}", "reset", "op",
              "ac dec 20 1meg 10g",
              "let gain = mag(v(pre_p) - v(pre_n))/mag(v(topn) - v(topp))",
              "meas ac gain_low find gain at=1meg",
              "echo \"parameter preamp_gain $&gain_low\"",
              "set preamp_gain_low = \"$&gain_low\"",
              "noise v(pre_p, pre_n) vramp_n dec 20 1k 10g",
              "let noise_input = onoise_total/$preamp_gain_low",
              "echo \"parameter comparator_noise $&noise_input\"",
              ".endc"]
    return "\n".join(lines) + "\n"


def comparator_parameters(folder, vdd):
    text = (deck_head("borsar model: comparator threshold, ripple and noise")
            + (BLOCKS / "comparator_ripple.sp").read_text() + comparator_control(vdd) + ".end\n")
    values = run_deck("comparator_ripple", text, folder)
    names = ["comparator_noise"] + [f"{kind}_{run}_{phase_class}" for kind in ("flip", "flips")
                                    for run in range(5) for phase_class in range(4)]
    require(values, names, "comparator_ripple")
    for run in range(5):
        for phase_class in range(4):
            count = values[f"flips_{run}_{phase_class}"]
            if count != 1:
                raise ParameterError(f"comparator_ripple: run {run}, phase class {phase_class} "
                                     f"flipped {count:.0f} times on its ramp, not once")

    def flip(run, phase_class):
        return values[f"flip_{run}_{phase_class}"]

    threshold = sum(flip(run, phase_class) for run in (0, 1) for phase_class in range(4)) / 8
    clean = sum(flip(2, phase_class) for phase_class in range(4)) / 4
    result = {"threshold": threshold, "comparator_noise": values["comparator_noise"]}

    # Firing k of a run happens at 40k + 20 ns, so its ripple phase is 40k + 20 ns less the
    # origin, modulo 160 ns, in steps of 20 ns.
    for run, origin_ns in ((3, 0), (4, 20)):
        for phase_class in range(4):
            phase = (40 * phase_class + 20 - origin_ns) % 160
            result[f"ripple_shift_{phase // 20}"] = flip(run, phase_class) - clean
    return result


# ALL
def parameters(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    cap = os.environ.get("SIGNOFF_CAP", "")

    result = array_parameters(folder, float(environment("SIGNOFF_VREF")))
    result.update(comparator_parameters(folder, vdd))
    result["array_capacitance"] = UNITS_A_SIDE * UNIT_FARADS.get(cap, UNIT_FARADS_TYPICAL)
    result["temperature"] = temperature
    return result


def write_parameters(values, path):
    order = (["plate_zero", "input_gain"] + [f"bit_step_{bit}" for bit in range(10)]
             + ["threshold", "comparator_noise"] + [f"ripple_shift_{index}" for index in range(8)]
             + ["array_capacitance", "temperature"])
    missing = [name for name in order if name not in values]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    Path(path).write_text("".join(f"{name} {values[name]:.9g}\n" for name in order))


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
