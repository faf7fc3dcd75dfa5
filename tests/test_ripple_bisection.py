import os
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import parameters  # noqa: E402

STAND_IN = Path(ROOT) / "tests" / "cases" / "comparator_classes.sp"
VREF = 1.2
LSB = 2 * VREF / 1024
VDD = 1.8


class PhaseBisectionTest(unittest.TestCase):
    def test_each_class_settles_on_its_own_flip(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on the PATH, so the phase bisection can't be run")
        deck = STAND_IN.read_text()
        flips = {int(phase_class): float(value)
                 for phase_class, value in re.findall(r"flip_(\d)=(\S+)", deck)}
        self.assertEqual(sorted(flips), [0, 1, 2, 3])

        # The clean run and one under ripple are enough, and keep the deck short.
        runs = list(enumerate(parameters.PHASE_RUNS[:2], start=2))
        control = [".control", "set num_threads=1", "save v(decision) v(topn) v(topp) v(vdd)"]
        for run, (_, ripple, origin) in runs:
            control += parameters.phase_control(run, ripple, origin, VDD, LSB)
        text = deck + "\n".join(control + [".endc", ".end"]) + "\n"

        with tempfile.TemporaryDirectory() as folder:
            values = parameters.run_deck("phase_bisection", text, Path(folder))

        # The bracket of 1 LSB either side of zero is halved at every step, and the flip printed is
        # the middle of what is left.
        resolution = 2 * LSB / 2 ** parameters.BISECTION_STEPS
        for run, _ in runs:
            printed = [values.get(f"phase_flip_{run}_{phase_class}") for phase_class in range(4)]
            self.assertNotIn(None, printed, f"run {run} printed no flip for some class: {printed}")
            for phase_class in range(4):
                self.assertNotEqual(values[f"at_low_{run}_{phase_class}"],
                                    values[f"at_high_{run}_{phase_class}"])
                self.assertAlmostEqual(
                    printed[phase_class], flips[phase_class], delta=resolution,
                    msg=f"run {run}, class {phase_class}: flips printed "
                        + " ".join(f"{value * 1e3:.4f}" for value in printed) + " mV, set "
                        + " ".join(f"{flips[index] * 1e3:.4f}" for index in range(4)) + " mV")


if __name__ == "__main__":
    unittest.main()
