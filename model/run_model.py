"""Runs the borsar model in Icarus on a list of frames."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "clock_gate.sv", ROOT / "rtl" / "control.sv",
           ROOT / "model" / "borsar_model.sv", ROOT / "model" / "frames_tb.sv"]


class ModelError(RuntimeError):
    pass


def compile_model(folder, name="model"):
    folder = Path(folder)
    binary = folder / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_frames(folder, parameters, frames, seed=1, ripple=False, quiet=False, name="frames", lag=None):
    """Frames are (mode, volts, code) tuples, the first one being the frame after reset.

    A normal frame may carry a fourth item, the input's slope in V/s at its sampling instant, which
    needs a lag table.

    Returns a dict from frame number to ("code" or "decision", value).
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_model(folder, name)
    stimulus = folder / f"{name}.stimulus"
    codes = folder / f"{name}.codes"
    lines = []
    for mode, volts, code, *rest in frames:
        slope = rest[0] if rest else 0.0
        if mode == "normal":
            lines.append(f"normal {volts:.12g} {slope:.12g}")
        elif slope:
            raise ModelError("a forced frame carries no slope")
        else:
            lines.append(f"force {volts:.12g} {code:d}")
    stimulus.write_text("\n".join(lines) + "\n")
    arguments = ["vvp", "-n", str(binary), f"+parameters={Path(parameters).resolve()}", f"+stimulus={stimulus}",
                 f"+codes={codes}", f"+seed={seed}", f"+ripple_seed={seed + 6}"]
    if lag is not None:
        arguments.append(f"+lag={Path(lag).resolve()}")
    if ripple:
        arguments.append("+ripple")
    if quiet:
        arguments.append("+quiet")
    result = subprocess.run(arguments, capture_output=True, text=True, check=False, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp failed on {stimulus}: {(result.stdout + result.stderr).strip()[-400:]}")

    outputs = {}
    for line in codes.read_text().splitlines():
        match = re.fullmatch(r"frame (\d+) (code|decision) (\d+)", line.strip())
        if not match:
            raise ModelError(f"unreadable line '{line}' in {codes}")
        outputs[int(match.group(1))] = (match.group(2), int(match.group(3)))
    return outputs
