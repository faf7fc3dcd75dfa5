#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "analysis"))
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402
import sndr as measurement  # noqa: E402

# SINE, AS IN benches/sine.sp
CYCLES = 31
RECORD = 64
LEVEL_DBFS = -0.5
PHASE = 0.3
VREF = 1.2
FRAME_SECONDS = 800e-9
SEED = 1

FRAME_LINE = re.compile(r"^frame (\d+) .*\bcode (\S+)$")


class TableError(RuntimeError):
    pass


def only_file(folder, pattern):
    matches = sorted(Path(folder).glob(pattern))
    if len(matches) != 1:
        raise TableError(f"{folder}: expected one {pattern}, found {len(matches)}")
    return matches[0]


def read_record(log):
    codes = {}
    for line in Path(log).read_text().splitlines():
        match = FRAME_LINE.match(line.strip())
        if not match:
            continue
        frame = int(match.group(1))
        value = float(match.group(2))
        if frame in codes:
            raise TableError(f"{log}: frame {frame} is printed twice")
        if value != int(value) or not 0 <= value <= measurement.FULL_SCALE:
            raise TableError(f"{log}: frame {frame} reads '{match.group(2)}', not a code")
        codes[frame] = int(value)

    missing = [frame for frame in range(1, RECORD + 1) if frame not in codes]
    extra = sorted(frame for frame in codes if not 1 <= frame <= RECORD)
    if missing or extra:
        raise TableError(f"{log}: the record is not frames 1 to {RECORD} "
                         f"(missing {missing[:5]}, beyond {extra[:5]})")
    return np.array([codes[frame] for frame in range(1, RECORD + 1)], dtype=float)


# The frame after reset takes sample -1 of the sine, as in the deck, and is never converted.
def sine_samples():
    amplitude = VREF * 10 ** (LEVEL_DBFS / 20)
    frequency = CYCLES / (RECORD * FRAME_SECONDS)
    samples = []
    for index in range(-1, RECORD):
        angle = 2 * math.pi * CYCLES * index / RECORD + PHASE
        samples.append((amplitude * math.sin(angle), amplitude * 2 * math.pi * frequency * math.cos(angle)))
    return samples


def ideal_codes():
    lsb = 2 * VREF / 1024
    return np.array([min(max(math.floor((volts + VREF) / lsb), 0), measurement.FULL_SCALE)
                     for volts, _ in sine_samples()[1:]], dtype=float)


def model_record(model_out, folder):
    parameters = only_file(model_out, "spec/model/*/parameters.txt")
    lag = parameters.parent / "lag.txt"
    if not lag.is_file():
        raise TableError(f"{lag} is missing, so the model cannot sample with the input switches' lag")
    frames = [("normal", volts, 0, slope) for volts, slope in sine_samples()]
    outputs = run_model.run_frames(folder, parameters, frames, seed=SEED, ripple=False, name="sine", lag=lag)
    missing = [frame for frame in range(1, RECORD + 1) if outputs.get(frame, ("", 0))[0] != "code"]
    if missing:
        raise TableError(f"the model gave no code for {len(missing)} frames, first {missing[0]}")
    return np.array([outputs[frame][1] for frame in range(1, RECORD + 1)], dtype=float)


def figure(codes):
    value = measurement.sinad(codes, CYCLES)
    return f"{value:6.2f} dB (ENOB {measurement.enob(value):.2f})"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="SINAD of the sine bench's codes from a sine fit, beside the model's on the same samples")
    parser.add_argument("name", help="name of the run, as the corner")
    parser.add_argument("sine_out", help="--out folder of the sine bench's signoff sim run")
    parser.add_argument("--model", metavar="MODEL_OUT", help="--out folder of the model bench's run at the same corner")
    parser.add_argument("--folder", help="folder for the model's run (default SINE_OUT/model)")
    arguments = parser.parse_args(argv)

    try:
        log = only_file(arguments.sine_out, "spec/sine/*/run.log")
        columns = [f"converter {figure(read_record(log))}"]
        if arguments.model:
            folder = Path(arguments.folder or Path(arguments.sine_out) / "model")
            columns.append(f"model {figure(model_record(arguments.model, folder))}")
        columns.append(f"ideal quantiser {figure(ideal_codes())}")
    except (OSError, TableError, measurement.RecordError, run_model.ModelError) as error:
        print(f"sine_table: {arguments.name}: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.name:<12} " + "   ".join(columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
