import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402
import parameters  # noqa: E402
import run_model  # noqa: E402
import tracking  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "analysis"))
import sndr  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VREF = 1.2
LSB = 2 * VREF / 1024


def case(name):
    return os.path.join(CASES, name)


class ParameterFileTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def convert(self, parameters, inputs):
        frames = [("normal", 0.0, 0)] + [("normal", volts, 0) for volts in inputs]
        return run_model.run_frames(self.folder.name, parameters, frames, quiet=True)

    def test_ideal_array_converts_code_centres(self):
        codes = [37, 330, 511, 512, 690, 988]
        outputs = self.convert(case("ideal_parameters.txt"),
                               [-VREF + (code + 0.5) * LSB for code in codes])
        self.assertEqual([outputs[frame] for frame in range(1, len(codes) + 1)],
                         [("code", code) for code in codes])

    def test_planted_bit_is_used(self):
        # Bit 8 at 255.4 units moves the transition of code 256 down by 0.6 LSB, and bit 3 at 8.2
        # units those of codes 8 and 255 up by 0.2 LSB.
        inputs = [-VREF + 255.3 * LSB, -VREF + 255.5 * LSB, -VREF + 8.1 * LSB, -VREF + 8.3 * LSB]
        outputs = self.convert(case("planted_weights.txt"), inputs)
        self.assertEqual([outputs[frame][1] for frame in range(1, 5)], [255, 256, 7, 8])

    def test_kt_c_is_drawn_at_the_plate(self):
        # sqrt(2kT/C) of 4.22 mV on the plate is 2 LSB at a gain of 0.9, against 1.8 LSB if it were
        # drawn at the input before the gain, and 1.41 LSB without the factor of 2.
        sigma = 2 * 0.9 * LSB
        capacitance = 2 * 1.380649e-23 * (27 + 273.15) / sigma ** 2
        path = os.path.join(self.folder.name, "kt_c.txt")
        with open(case("ideal_parameters.txt")) as source, open(path, "w") as target:
            target.write(source.read().replace("comparator_noise 0.0005", "comparator_noise 0")
                         .replace("top_capacitance 8.3e-12", f"top_capacitance {capacitance!r}"))
        frames = [("normal", 0.0, 0)] + [("normal", -VREF + 512.5 * LSB, 0)] * 2000
        outputs = run_model.run_frames(self.folder.name, path, frames, seed=3)
        codes = np.array([outputs[frame][1] for frame in range(1, len(frames))])
        self.assertAlmostEqual(codes.mean(), 512.0, delta=0.15)
        self.assertAlmostEqual(codes.std(), np.sqrt(4 + 1 / 12), delta=0.1)

    def test_duplicated_name_stops(self):
        # bit_step_4 renamed to bit_step_3, which would leave bit 4 at zero
        with self.assertRaisesRegex(run_model.ModelError, "parameter bit_step_3 is given twice"):
            self.convert(case("duplicate_parameter.txt"), [0.0])

    def test_missing_name_stops(self):
        with self.assertRaisesRegex(run_model.ModelError, "missing_parameter.txt has no threshold"):
            self.convert(case("missing_parameter.txt"), [0.0])

    def test_unknown_name_stops(self):
        path = os.path.join(self.folder.name, "renamed.txt")
        with open(case("ideal_parameters.txt")) as source, open(path, "w") as target:
            target.write(source.read().replace("top_capacitance", "array_capacitance"))
        with self.assertRaisesRegex(run_model.ModelError, "unknown parameter array_capacitance"):
            self.convert(path, [0.0])



class TrackingLagTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write_lag(self, name, rows):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write("".join(f"{side} {volts} {lag}\n" for side in "pn" for volts, lag in rows))
        return path

    def nyquist_sndr(self, lag):
        frames = model_bench.sine_frames(VREF, model_bench.NYQUIST_BIN)
        outputs = run_model.run_frames(self.folder.name, case("ideal_parameters.txt"), frames, quiet=True,
                                       lag=lag)
        codes = [outputs[frame][1] for frame in range(1, len(frames))]
        return sndr.sndr(codes, model_bench.NYQUIST_BIN)

    def test_known_lag_costs_its_power(self):
        # A lag of c|v - 0.6| on each side puts an error of (c/2)|vd| dvd/dt on the differential
        # input, (c/2) A^2 w |sin| cos on A sin(wt). Its mean square is 1/8 of (c/2) A^2 w squared,
        # and 8/(9 pi^2) of that is in phase quadrature at the fundamental, which only turns the
        # sine. The odd harmonics keep 1/8 - 8/(9 pi^2). c = 1.510 ns/V makes them the quantisation
        # noise LSB^2/12, so SNDR falls by 3.01 dB.
        amplitude = VREF * 10 ** (model_bench.LEVEL_DBFS / 20)
        omega = 2 * np.pi * model_bench.NYQUIST_BIN / 1024 * model_bench.SAMPLE_RATE
        harmonics = 1 / 8 - 8 / (9 * np.pi ** 2)
        slope = 2 * np.sqrt(LSB ** 2 / 12 / harmonics) / (amplitude ** 2 * omega)
        self.assertAlmostEqual(slope * 1e9, 1.510, delta=0.001)
        ideal = self.nyquist_sndr(self.write_lag("flat.txt", [(0.0, 0.0), (1.2, 0.0)]))
        lagging = self.nyquist_sndr(self.write_lag("known.txt", [(0.0, 0.6 * slope * 1e9), (0.6, 0.0),
                                                                  (1.2, 0.6 * slope * 1e9)]))
        self.assertAlmostEqual(ideal, 61.46, delta=0.3)
        self.assertAlmostEqual(ideal - lagging, 3.01, delta=0.3)

    def test_constant_lag_is_a_delay(self):
        ideal = self.nyquist_sndr(self.write_lag("flat.txt", [(0.0, 0.0), (1.2, 0.0)]))
        delayed = self.nyquist_sndr(self.write_lag("delay.txt", [(0.0, 0.05), (1.2, 0.05)]))
        self.assertAlmostEqual(ideal, delayed, delta=0.3)

    def test_moving_input_without_lag_stops(self):
        frames = [("normal", 0.0, 0), ("normal", 0.1, 0, 1e6)]
        with self.assertRaisesRegex(run_model.ModelError, "no \\+lag=FILE"):
            run_model.run_frames(self.folder.name, case("ideal_parameters.txt"), frames, quiet=True)

    def test_unordered_lag_stops(self):
        lag = self.write_lag("unordered.txt", [(0.6, 0.0), (0.3, 0.1)])
        frames = [("normal", 0.0, 0), ("normal", 0.1, 0, 1e6)]
        with self.assertRaisesRegex(run_model.ModelError, "not in rising order"):
            run_model.run_frames(self.folder.name, case("ideal_parameters.txt"), frames, quiet=True, lag=lag)


class SamplingLagReadingTest(unittest.TestCase):
    def readings(self, lag, gain=0.75):
        """Plates in mV about VREF for a side lag of lag(v) seconds at its own input v."""
        values = {}
        lsb = 2 * VREF / 1024
        for name, level, slope, code in tracking.runs(VREF):
            inputs = {"p": (VREF / 2 + level / 2, slope / 2), "n": (VREF / 2 - level / 2, -slope / 2)}
            for side, sign in (("p", 1), ("n", -1)):
                volts, side_slope = inputs[side]
                sampled = volts - lag(volts) * side_slope
                balance = VREF / 2 + sign * (code - 512) * lsb / 2
                values[f"{name}_{side}"] = -gain * (sampled - balance) * 1e3
            values[f"{name}_points"] = 100
        return values

    def test_known_lag_gives_its_error(self):
        lag = lambda volts: 4e-9 + 2e-9 * (volts - 0.6) ** 2
        result = tracking.tracking_values(self.readings(lag), VREF)
        self.assertAlmostEqual(result["gain"], 0.75, places=9)
        expected = [4e-9 + 2e-9 * (level / 2) ** 2 for level in tracking.LEVELS]
        np.testing.assert_allclose(result["lags"], expected, rtol=0, atol=1e-15)
        delay = sum(expected) / len(expected)
        lsb = 2 * VREF / 1024
        for (level, direction, error), lag_at in zip(result["errors"][::2], expected):
            self.assertAlmostEqual(error, -(lag_at - delay) * tracking.sine_slope(level, VREF) / lsb, places=9)
        table = {(side, round(volts, 6)): value for side, volts, value in result["table"]}
        self.assertAlmostEqual(table[("p", 0.9)], lag(0.9) - delay, places=15)
        self.assertEqual(result["points"], 100 * len(tracking.runs(VREF)))

    def test_linear_side_lag_cancels(self):
        # A lag linear in each side's input is odd about the common mode, so the pair's differs from
        # its mean by nothing.
        result = tracking.tracking_values(self.readings(lambda volts: 3e-9 + 1e-9 * (volts - 0.6)), VREF)
        self.assertLess(max(abs(error) for _, _, error in result["errors"]), 1e-9)

    def test_missing_reading(self):
        values = self.readings(lambda volts: 4e-9)
        del values["ramp_4_fall_n"]
        with self.assertRaisesRegex(parameters.ParameterError, "ramp_4_fall_n"):
            tracking.tracking_values(values, VREF)


PLANTED_UNITS = [1, 2, 4, 8.2, 16, 32, 64, 128, 255.4, 512]


def array_readings(plate_zero=0.89, gain=0.74, lower_gain=None, charge_move=2 * 10e-15 / 8.3e-12):
    """Plate readings of the array runs for a linear array, with its own gain below zero input."""
    steps = [gain * LSB * units for units in PLANTED_UNITS]
    values = {"plate_uncharged": 1.0e-5, "plate_charged": 1.0e-5 + charge_move}
    for name, below, above in parameters.array_runs():
        vd = (above - 512) * LSB
        slope = gain if vd >= 0 or lower_gain is None else lower_gain
        for side, code in (("below", below), ("above", above)):
            code_sum = sum(steps[bit] for bit in range(10) if code >> bit & 1)
            values[f"plate_{side}_{name}"] = plate_zero + slope * vd - code_sum
    return values, steps


class ArrayReadingTest(unittest.TestCase):
    def test_linear_array(self):
        values, steps = array_readings()
        result = parameters.array_values(values, VREF)
        self.assertAlmostEqual(result["plate_zero"], 0.89, places=9)
        self.assertAlmostEqual(result["input_gain"], 0.74, places=9)
        np.testing.assert_allclose([result[f"bit_step_{bit}"] for bit in range(10)], steps, atol=1e-12)
        self.assertLess(result["fit_misfit_lsb"], 1e-6)
        self.assertAlmostEqual(result["top_capacitance"] / 8.3e-12, 1.0, places=9)

    def test_gain_fit_takes_both_halves(self):
        # A gain 1 % lower below zero input: the fit must land between the two slopes, where a
        # line through every reading puts it.
        values, _ = array_readings(lower_gain=0.74 * 0.99)
        result = parameters.array_values(values, VREF)
        inputs, plates = [], []
        for name, below, above in parameters.array_runs():
            vd = (above - 512) * LSB
            inputs += [vd, vd]
            plates += [0.89 + (0.74 if vd >= 0 else 0.74 * 0.99) * vd] * 2
        expected = np.polyfit(inputs, plates, 1)[0]
        self.assertAlmostEqual(result["input_gain"], expected, places=9)
        self.assertLess(result["input_gain"], 0.74 - 0.001)
        self.assertGreater(result["input_gain"], 0.74 * 0.99)

    def test_charge_that_does_not_move_the_plate(self):
        for move in (0.0, -2.4e-3):
            values, _ = array_readings(charge_move=move)
            with self.assertRaisesRegex(parameters.ParameterError, "top node's capacitance can't be read"):
                parameters.array_values(values, VREF)

    def test_missing_reading(self):
        values, _ = array_readings()
        del values["plate_above_low_7"]
        with self.assertRaisesRegex(parameters.ParameterError, "no value for plate_above_low_7"):
            parameters.array_values(values, VREF)

    def test_carry_dnl_of_planted_weights(self):
        values = parameters.read_parameters(case("planted_weights.txt"))
        expected = [0, 0, 0, 0.2, -0.2, -0.2, -0.2, -0.2, -0.8, 0.4]
        np.testing.assert_allclose(model_bench.carry_dnl(values, VREF), expected, atol=1e-9)


def comparator_readings(shifts):
    """Flips of the comparator runs with unequal clean flips and the given shift at each phase."""
    values = {"comparator_noise": 1e-4}
    for run, direction in ((0, 1), (1, -1)):
        for phase_class in range(4):
            values[f"flip_{run}_{phase_class}"] = 2e-6 + direction * 1e-6 * (phase_class + 1)
            values[f"flips_{run}_{phase_class}"] = 1
    for run in (2, 3, 4):
        for phase_class in range(4):
            clean = 3e-6 * (phase_class - 1.5)
            phase = {2: None, 3: 2 * phase_class + 1, 4: 2 * phase_class}[run]
            values[f"phase_flip_{run}_{phase_class}"] = clean + (0 if phase is None else shifts[phase])
            values[f"at_low_{run}_{phase_class}"] = 0
            values[f"at_high_{run}_{phase_class}"] = 1
    return values


class ComparatorReadingTest(unittest.TestCase):
    # Firing class c fires at 40c + 20 ns, so it sees phase 2c + 1 under ripple rising at 0 ns
    # and phase 2c under ripple rising at 20 ns.
    SHIFTS = [(-1) ** phase * (phase + 1) * 1e-7 for phase in range(8)]

    def test_shifts_are_filed_at_their_phases(self):
        result = parameters.comparator_values(comparator_readings(self.SHIFTS))
        np.testing.assert_allclose([result[f"ripple_shift_{phase}"] for phase in range(8)], self.SHIFTS,
                                   atol=1e-15)
        self.assertAlmostEqual(result["threshold"], 2e-6, places=15)

    def test_no_shift_without_ripple_effect(self):
        result = parameters.comparator_values(comparator_readings([0.0] * 8))
        self.assertEqual([result[f"ripple_shift_{phase}"] for phase in range(8)], [0.0] * 8)

    def test_bracket_without_a_flip(self):
        values = comparator_readings(self.SHIFTS)
        values["at_high_3_2"] = 0
        with self.assertRaisesRegex(parameters.ParameterError, "run 3, phase class 2 decides the same"):
            parameters.comparator_values(values)

    def test_ramp_that_flips_twice(self):
        values = comparator_readings(self.SHIFTS)
        values["flips_1_3"] = 2
        with self.assertRaisesRegex(parameters.ParameterError, "run 1, phase class 3 flipped 2 times"):
            parameters.comparator_values(values)

    def test_missing_flip(self):
        values = comparator_readings(self.SHIFTS)
        del values["phase_flip_4_1"]
        with self.assertRaisesRegex(parameters.ParameterError, "no value for phase_flip_4_1"):
            parameters.comparator_values(values)


class PythonReaderTest(unittest.TestCase):
    def test_planted_file(self):
        values = parameters.read_parameters(case("planted_weights.txt"))
        self.assertEqual(sorted(values), sorted(parameters.NAMES))
        self.assertEqual(values["bit_step_8"], 0.538734375)
        self.assertEqual(values["top_capacitance"], 8.3e-12)

    def test_duplicated_name_stops(self):
        with self.assertRaisesRegex(parameters.ParameterError, "line 7: bit_step_3 is given twice"):
            parameters.read_parameters(case("duplicate_parameter.txt"))

    def test_missing_name_stops(self):
        with self.assertRaisesRegex(parameters.ParameterError, "no value for threshold$"):
            parameters.read_parameters(case("missing_parameter.txt"))

    def test_garbled_line_stops(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.txt")
            with open(case("ideal_parameters.txt")) as source, open(path, "w") as target:
                target.write(source.read().replace("input_gain 0.9", "input_gain 0.9x"))
            with self.assertRaisesRegex(parameters.ParameterError, "line 2: unreadable value '0.9x'"):
                parameters.read_parameters(path)


if __name__ == "__main__":
    unittest.main()
