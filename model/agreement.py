"""Model codes against transistor codes on the eight DC inputs, at the corner that signoff gives."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parameters as block_parameters  # noqa: E402
import run_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INPUTS = 8
FRAME_LINE = re.compile(r"^frame (\d+) input_mv (\S+) ideal (\S+) code (\S+)\s*$")


def transistor_codes(folder):
    """Runs the dc deck through the header and netlist, and returns (input_mv, code) by frame."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    # The benches include their parts by paths from the project's root, and ngspice writes its
    # model warnings into the working folder, so the run folder links the two source folders.
    for name in ("benches", "spice"):
        link = folder / name
        if not link.exists():
            link.symlink_to(ROOT / name)
    # The deck is the dc bench's, solved with KLU like it.
    text = block_parameters.simulate("converter", (
        "borsar agreement: transistor converter on the eight DC inputs\n"
        f".include {header}\n.include {netlist}\n"
        ".include benches/dc_inputs.inc\n.include benches/converter.inc\n"
        f".model ctl d_cosim simulation=\"ivlng\" sim_args=[\"{ROOT}/build/rtl/control.vvp\"] delay=200p\n"
        ".options method=gear klu\n"
        f".csparam frames={INPUTS}\n"
        ".include benches/frames.inc\n.end\n"), folder)
    frames = {}
    for line in text.splitlines():
        match = FRAME_LINE.match(line)
        if match:
            frames[int(match.group(1))] = (float(match.group(2)), int(float(match.group(4))))
    if sorted(frames) != list(range(1, INPUTS + 1)):
        raise RuntimeError(f"converter: frames {sorted(frames)} in {folder / 'converter.log'}, not 1 to {INPUTS}")
    return frames


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        # The block decks run beside the transistor converter.
        values, transistor = block_parameters.side_by_side([
            (block_parameters.parameters, (folder / "blocks",)), (transistor_codes, (folder,))])
        parameter_file = folder / "parameters.txt"
        block_parameters.write_parameters(values, parameter_file)

        # The model converts the inputs that the transistor sources held at each sampling instant.
        # Its noise is off, because the transistors are silent in transient.
        frames = [("normal", 0.0, 0)] + [("normal", transistor[frame][0] / 1000, 0)
                                         for frame in range(1, INPUTS + 1)]
        outputs = run_model.run_frames(folder, parameter_file, frames, quiet=True, name="inputs")
    except (block_parameters.ParameterError, run_model.ModelError, RuntimeError) as error:
        print(f"agreement: {error}")
        return 1

    status = 0
    for frame in range(1, INPUTS + 1):
        input_mv, code = transistor[frame]
        kind, model_code = outputs.get(frame, ("", -1))
        if kind != "code":
            print(f"agreement: the model gave no code in frame {frame}")
            status = 1
            continue
        print(f"input {input_mv:.3f} mV: transistors {code}, model {model_code}")
        print(f"error_lsb = {abs(model_code - code)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
