"""Supply current of the converter with its control as the kit's standard cells."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CONTROL_CELLS = ROOT / "build" / "gates" / "control.spice"
FRAME_NS = 800.0
FIRST_FRAME_NS = 120.0
CLOCK_NS = 40.0
FRAMES = 8


class BenchError(RuntimeError):
    pass


def run(name, body, folder):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(body)
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for pattern in (r"^Error", r"simulation\(s\) aborted", r"Timestep too small"):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            raise BenchError(f"{name}: ngspice reported '{text[match.start():].splitlines()[0]}', see {log}")
    return text


def measured(text, name, deck):
    match = re.search(rf"^measured {name} (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{deck}: no value of {name}")
    return float(match.group(1))


def codes(text, deck):
    found = {int(frame): int(float(code))
             for frame, code in re.findall(r"^code (\d+) (\S+)\s*$", text, re.MULTILINE)}
    if sorted(found) != list(range(1, FRAMES + 1)):
        raise BenchError(f"{deck}: codes of frames {sorted(found)}, not 1 to {FRAMES}")
    return found


def decision_source(text, vdd):
    """PWL of the latch decisions, each switched 3 ns after the falling edge that made it."""
    levels = {}
    for frame, clock_index, level in re.findall(r"^decision (\d+) (\d+) (\S+)\s*$", text, re.MULTILINE):
        levels[(int(frame), int(clock_index))] = int(float(level))
    expected = [(frame, clock_index) for frame in range(FRAMES + 1) for clock_index in range(10, 20)]
    if sorted(levels) != expected:
        raise BenchError("converter: the decision list is incomplete")

    points = [(0.0, levels[expected[0]])]
    for frame, clock_index in expected:
        switch_ns = FIRST_FRAME_NS + frame * FRAME_NS + clock_index * CLOCK_NS - CLOCK_NS / 2 + 3.0
        if levels[(frame, clock_index)] != points[-1][1]:
            points.append((switch_ns, points[-1][1]))
            points.append((switch_ns + 0.1, levels[(frame, clock_index)]))
    body = " ".join(f"{time_ns:.3f}n {level * vdd:.4g}" for time_ns, level in points)
    return f"vdecision decision_source 0 pwl({body})\n"


# The converter and the kit-cell control in one circuit took 11 min of CPU for four frames, so
# the control runs alone as kit cells on the converter's own clock and decisions.
def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if not CONTROL_CELLS.is_file():
            raise BenchError(f"{CONTROL_CELLS} is missing; run make gates")
        if not KIT_CELLS.is_file():
            raise BenchError(f"{KIT_CELLS} is missing")

        # CONVERTER
        converter = run("converter", (
            "borsar supply current: converter with the control in Icarus\n"
            f".include {header}\n.include {netlist}\n"
            f".model ctl d_cosim simulation=\"ivlng\" sim_args=[\"{ROOT}/build/rtl/control.vvp\"] delay=200p\n"
            ".include benches/power_converter.sp\n.end\n"), folder)
        converter_codes = codes(converter, "converter")

        # CONTROL AS KIT CELLS
        control = run("control", (
            "borsar supply current: control as kit cells on the converter's decisions\n"
            f".include {header}\n.include {KIT_CELLS}\n.include {CONTROL_CELLS}\n.include {netlist}\n"
            + decision_source(converter, vdd)
            + ".include benches/power_control.sp\n.end\n"), folder)
        control_codes = codes(control, "control")
    except BenchError as error:
        print(f"power: {error}")
        return 1

    # The kit-cell control must reach the codes that the Icarus control reached.
    mismatched = [frame for frame in converter_codes if converter_codes[frame] != control_codes[frame]]
    for frame in range(1, FRAMES + 1):
        print(f"frame {frame}: code {converter_codes[frame]} in Icarus, {control_codes[frame]} as kit cells")
    if mismatched:
        print(f"power: the kit-cell control differs from Icarus in frames {mismatched}")
        return 1

    converter_vdd = measured(converter, "converter_vdd_ua", "converter")
    vref = measured(converter, "converter_vref_ua", "converter")
    control_ua = measured(control, "control_ua", "control")
    clock_ua = measured(control, "clock_ua", "control")
    vdd_ua = converter_vdd + control_ua + clock_ua
    print(f"converter_vdd_ua = {converter_vdd:.3f}")
    print(f"control_ua = {control_ua:.3f}")
    print(f"clock_ua = {clock_ua:.3f}")
    print(f"vdd_ua = {vdd_ua:.3f}")
    print(f"vref_ua = {vref:.3f}")
    print(f"supply_ua = {vdd_ua + vref:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
