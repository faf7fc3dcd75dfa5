import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "calibration"))
import weights  # noqa: E402

PLANTED = os.path.join(ROOT, "tests", "cases", "planted_weights.txt")
BIT8_260 = os.path.join(ROOT, "tests", "cases", "bit8_260_units.txt")
PLANTED_WEIGHTS = np.array([1, 2, 4, 8.2, 16, 32, 64, 128, 255.4, 512])
LSB = weights.LSB


def planted_carries():
    return np.array([PLANTED_WEIGHTS[bit] - PLANTED_WEIGHTS[:bit].sum() for bit in range(10)])


def ideal_decider(unit_weights, shifts=None, offset_lsb=0.0):
    """Noise-free decisions of an array with the given weights, with optional threshold shifts."""
    shifts = shifts or {}

    def decide(trials):
        result = []
        for volts, code in trials:
            weights.check_code_distance(volts, code)
            level = -weights.VREF + sum(unit_weights[bit] for bit in range(10) if code >> bit & 1) * LSB
            result.append(int(volts >= level + (shifts.get(code, 0.0) + offset_lsb) * LSB))
        return np.array(result)

    return decide


def stuck_decider(value):
    def decide(trials):
        for volts, code in trials:
            weights.check_code_distance(volts, code)
        return np.full(len(trials), value)

    return decide


class ModelKnownAnswerTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_planted_weights_without_noise(self):
        runner = weights.ModelRunner(PLANTED, self.folder.name, seed=1, quiet=True)
        trials = []

        def decide(batch):
            trials.extend(batch)
            return runner(batch)

        weight, carry, offset = weights.weights(decide)

        # Two thresholds, each within half a sweep step of 1/32 LSB
        np.testing.assert_allclose(weight, PLANTED_WEIGHTS, atol=0.035)
        np.testing.assert_allclose(carry, planted_carries(), atol=0.035)
        self.assertLess(abs(offset), 0.02)

        distances = [abs(code - weights.input_code(volts)) for volts, code in trials]
        self.assertLessEqual(max(distances), weights.MAX_CODE_DISTANCE)

    def test_planted_weights_with_noise(self):
        # Comparator noise of 0.24 LSB rms at the input, kT/C on top; about 3 sigma of the estimate
        runner = weights.ModelRunner(PLANTED, self.folder.name, seed=4)
        weight, carry, offset = weights.weights(runner)
        np.testing.assert_allclose(weight, PLANTED_WEIGHTS, atol=0.15)
        np.testing.assert_allclose(carry, planted_carries(), atol=0.15)
        self.assertLess(abs(offset), 0.15)

    def test_inverted_comparator_is_contradictory(self):
        # Every plate term negated, as with the comparator inputs swapped
        inverted = os.path.join(self.folder.name, "inverted.txt")
        with open(PLANTED) as source, open(inverted, "w") as target:
            for line in source:
                name, value = line.split()
                if name in ("plate_zero", "input_gain") or name.startswith("bit_step_"):
                    value = repr(-float(value))
                target.write(f"{name} {value}\n")
        runner = weights.ModelRunner(inverted, self.folder.name, quiet=True)
        with self.assertRaisesRegex(weights.DecisionError, "contradictory decisions for code 0"):
            weights.weights(runner)


class SearchTest(unittest.TestCase):
    def test_synthetic_array(self):
        weight, carry, offset = weights.weights(ideal_decider(PLANTED_WEIGHTS))
        np.testing.assert_allclose(weight, PLANTED_WEIGHTS, atol=0.035)

    def test_broken_superposition(self):
        decide = ideal_decider(PLANTED_WEIGHTS, shifts={127: 3.0})
        with self.assertRaisesRegex(weights.DecisionError,
                                    "transition of code 127 is \\+3.0\\d\\d LSB from the sum"):
            weights.weights(decide)

    def test_transition_out_of_reach(self):
        far = PLANTED_WEIGHTS.copy()
        far[9] = 540
        with self.assertRaisesRegex(weights.DecisionError, "code 512 has no transition within 16 LSB"):
            weights.weights(ideal_decider(far))

    def test_stuck_decisions(self):
        for value in (1, 0):
            with self.assertRaisesRegex(weights.DecisionError, f"the decision is stuck at {value}: code 512"):
                weights.weights(stuck_decider(value))

    def test_offset_beyond_the_bracket(self):
        for offset, side in ((20.0, "above"), (-20.0, "below")):
            with self.assertRaisesRegex(weights.DecisionError, f"all lie {side} it, an offset of more than 16 LSB"):
                weights.weights(ideal_decider(PLANTED_WEIGHTS, offset_lsb=offset))

    def test_offset_inside_the_bracket(self):
        weight, carry, offset = weights.weights(ideal_decider(PLANTED_WEIGHTS, offset_lsb=-12.0))
        np.testing.assert_allclose(weight, PLANTED_WEIGHTS, atol=0.035)
        self.assertAlmostEqual(offset, -12.0, delta=0.02)

    def test_carry_that_cannot_be_calibrated(self):
        wide = PLANTED_WEIGHTS.copy()
        wide[8] = 260
        weight, carry, offset = weights.weights(ideal_decider(wide))
        self.assertAlmostEqual(carry[8], 260 - 255.2, delta=0.035)
        self.assertAlmostEqual(carry[9], 512 - 515.2, delta=0.035)
        notes, errors = weights.carry_faults(carry)
        self.assertEqual(len(errors), 1)
        self.assertRegex(errors[0], f"carry into bit 8 steps {carry[8]:.3f} LSB.*can't be calibrated")
        self.assertEqual(len(notes), 1)
        self.assertRegex(notes[0], f"carry into bit 9 steps {carry[9]:.3f} LSB.*not monotonic")

    def test_negative_carry_alone_is_a_note(self):
        short = PLANTED_WEIGHTS.copy()
        short[9] = 509
        weight, carry, offset = weights.weights(ideal_decider(short))
        self.assertAlmostEqual(carry[9], 509 - 510.6, delta=0.035)
        notes, errors = weights.carry_faults(carry)
        self.assertEqual(errors, [])
        self.assertEqual(len(notes), 1)
        self.assertRegex(notes[0], f"carry into bit 9 steps {carry[9]:.3f} LSB")
        self.assertEqual(weights.carry_faults(np.ones(10)), ([], []))

    def test_carry_limit_in_both_orders(self):
        for steps, bit in (([1.6, 1.4], 8), ([1.4, 1.6], 9)):
            notes, errors = weights.carry_faults(np.array([1.0] * 8 + steps))
            self.assertEqual(notes, [])
            self.assertEqual(len(errors), 1)
            self.assertIn(f"carry into bit {bit} steps 1.600 LSB", errors[0])

    def test_code_far_from_the_input_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "stimulus.txt")
            with self.assertRaisesRegex(ValueError, "TEST_CODE 1023 is 1023 codes from the held input"):
                weights.write_stimulus(path, [(0.0, 512), (-1.2, 1023)])
            weights.write_stimulus(path, [(0.0, 1000)])
            with open(path) as handle:
                self.assertEqual(handle.read().splitlines(), ["force 0.000000000 1000"] * 3)


class CommandTest(unittest.TestCase):
    def run_command(self, parameters):
        return subprocess.run([sys.executable, os.path.join(ROOT, "calibration", "weights.py"),
                               "--parameters", parameters, "--quiet"], capture_output=True, text=True)

    def figures(self, output):
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()
                if " = " in line}

    def test_array_that_cannot_be_calibrated(self):
        result = self.run_command(BIT8_260)
        self.assertEqual(result.returncode, 1, result.stderr)
        figures = self.figures(result.stdout)
        self.assertAlmostEqual(figures["carry_step_8_lsb"], 5.0, delta=0.035)
        self.assertAlmostEqual(figures["carry_step_9_lsb"], -3.0, delta=0.035)
        self.assertIn("note: the carry into bit 9 steps -3.0", result.stdout)
        self.assertIn("weights: the carry into bit 8 steps 5.0", result.stderr)

    def test_planted_array_exits_zero(self):
        result = self.run_command(PLANTED)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        self.assertNotIn("note:", result.stdout)
        self.assertAlmostEqual(self.figures(result.stdout)["carry_step_8_lsb"], 255.4 - 255.2, delta=0.035)


class DecisionFileTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def read(self, lines, count=4):
        path = os.path.join(self.folder.name, "decisions.txt")
        with open(path, "w") as handle:
            handle.write("".join(line + "\n" for line in lines))
        return weights.read_decisions(path, count)

    def test_good_file(self):
        decisions = self.read(["frame 2 decision 1", "frame 3 decision 0", "frame 4 decision 0",
                               "frame 5 decision 1"])
        np.testing.assert_array_equal(decisions, [1, 0, 0, 1])

    def test_missing_decision(self):
        with self.assertRaisesRegex(weights.DecisionError, "no decision for 1 of 4 frames, the first frame 4"):
            self.read(["frame 2 decision 1", "frame 3 decision 0", "frame 5 decision 1"])

    def test_garbled_line(self):
        with self.assertRaisesRegex(weights.DecisionError, "line 2: cannot read 'frame 3 decison 0'"):
            self.read(["frame 2 decision 1", "frame 3 decison 0"])

    def test_contradictory_decisions(self):
        with self.assertRaisesRegex(weights.DecisionError, "line 3: contradictory decision for frame 3"):
            self.read(["frame 2 decision 1", "frame 3 decision 0", "frame 3 decision 1"])

    def test_code_in_a_forced_run(self):
        with self.assertRaisesRegex(weights.DecisionError, "frame 4 returned a code"):
            self.read(["frame 2 decision 1", "frame 3 decision 0", "frame 4 code 517"])

    def test_decision_that_is_not_a_bit(self):
        with self.assertRaisesRegex(weights.DecisionError, "decision 2 is neither 0 nor 1"):
            self.read(["frame 2 decision 2"])

    def test_unstrobed_frame(self):
        with self.assertRaisesRegex(weights.DecisionError, "frame 1 is not a strobed forced frame"):
            self.read(["frame 1 decision 1"])


if __name__ == "__main__":
    unittest.main()
