import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "analysis"))
import sndr  # noqa: E402

POINTS = 1024
BIN = 13
SIGNAL_BINS = range(BIN - 3, BIN + 4)


def sine(amplitude, cycles=BIN, phase=0.3):
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * cycles * n / POINTS + phase)


def shaped_noise(rms, seed=5):
    # White noise with nothing at DC or in the signal bins, scaled to an exact rms
    rng = np.random.default_rng(seed)
    spectrum = rng.normal(size=POINTS // 2 + 1) + 1j * rng.normal(size=POINTS // 2 + 1)
    spectrum[0] = 0.0
    spectrum[POINTS // 2] = spectrum[POINTS // 2].real
    spectrum[list(SIGNAL_BINS)] = 0.0
    noise = np.fft.irfft(spectrum, POINTS)
    return noise * rms / np.sqrt(np.mean(noise ** 2))


def fitted_sndr(record):
    # Least-squares fit of DC and the seven signal bins, independent of the FFT
    n = np.arange(POINTS)
    columns = [np.ones(POINTS)]
    for cycles in SIGNAL_BINS:
        columns += [np.cos(2 * np.pi * cycles * n / POINTS), np.sin(2 * np.pi * cycles * n / POINTS)]
    basis = np.array(columns).T
    weights, *_ = np.linalg.lstsq(basis, record, rcond=None)
    signal = basis[:, 1:] @ weights[1:]
    residual = record - basis @ weights
    return 10 * np.log10(np.mean(signal ** 2) / np.mean(residual ** 2))


def quantised_sine(dbfs=-0.5):
    amplitude = 512 * 10 ** (dbfs / 20)
    return np.clip(np.floor(512 + sine(amplitude, phase=0.1)), 0, 1023)


class SndrTest(unittest.TestCase):
    def test_sine_with_known_noise(self):
        amplitude = 400.0
        noise = shaped_noise(rms=2.5)
        record = 512 + sine(amplitude) + noise
        expected = 10 * np.log10((amplitude ** 2 / 2) / np.mean(noise ** 2))
        self.assertAlmostEqual(expected, 41.07, places=2)
        self.assertAlmostEqual(sndr.sndr(record, BIN), expected, delta=0.1)

    def test_distortion_tone_counts_as_noise(self):
        record = 300 + sine(400.0) + sine(4.0, cycles=39)
        self.assertAlmostEqual(sndr.sndr(record, BIN), 20 * np.log10(100.0), delta=0.01)

    def test_ideal_quantiser(self):
        record = quantised_sine()
        expected = fitted_sndr(record)
        measured = sndr.sndr(record, BIN)
        self.assertAlmostEqual(measured, expected, delta=0.01)

        # 6.02 N + 1.76 less the 0.5 dB backoff, to a few tenths on 1024 points
        self.assertGreater(measured, 61.0)
        self.assertLess(measured, 62.2)
        self.assertAlmostEqual(sndr.enob(measured), (measured - 1.76) / 6.02, places=9)

    def test_fundamental_in_the_wrong_bin(self):
        record = 512 + sine(400.0, cycles=17) + shaped_noise(rms=1.0)
        with self.assertRaisesRegex(sndr.RecordError, "largest bin is 17"):
            sndr.sndr(record, BIN)

    def test_bin_sharing_a_factor_with_the_length(self):
        # Bin 16 visits 64 phases only, and an ideal quantiser would read 62.3 dB
        for cycles, factor in ((16, 16), (26, 2)):
            record = np.floor(512 + sine(512 * 10 ** (-0.5 / 20), cycles=cycles, phase=0.1))
            with self.assertRaisesRegex(sndr.RecordError, f"bin {cycles} shares the factor {factor} with 1024"):
                sndr.sndr(record, cycles)

    def test_nan_infinite_and_constant_records(self):
        record = quantised_sine()
        for value, message in ((np.nan, "holds 1 NaN values, the first at index 300"),
                               (np.inf, "holds 1 infinite values, the first at index 300"),
                               (-np.inf, "holds 1 infinite values, the first at index 300")):
            broken = record.copy()
            broken[300] = value
            with self.assertRaisesRegex(sndr.RecordError, message):
                sndr.sndr(broken, BIN)
        with self.assertRaisesRegex(sndr.RecordError, "constant at 511, so it holds no signal"):
            sndr.sndr(np.full(POINTS, 511.0), BIN)

    def test_dc_is_left_out(self):
        noise = shaped_noise(rms=1.0)
        record = 900 + sine(20.0) + noise
        self.assertAlmostEqual(sndr.sndr(record, BIN), 20 * np.log10(20.0 / np.sqrt(2)), delta=0.01)


class SineFitTest(unittest.TestCase):
    def coherent(self, amplitude, cycles, points, phase=0.3):
        return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)

    def test_ideal_quantiser(self):
        # 6.02 N + 1.76 - 0.5 = 61.46 dB, to 0.4 dB on 1024 points at any phase
        record = np.floor(512 + self.coherent(512 * 10 ** (-0.5 / 20), BIN, POINTS))
        self.assertAlmostEqual(sndr.sinad(record, BIN), 6.02 * 10 + 1.76 - 0.5, delta=0.4)

    def test_fitted_parameters(self):
        record = 300 + self.coherent(400.0, 31, 64, phase=0.3 + np.pi / 2)
        amplitude, phase, offset, residual = sndr.sine_fit(record, 31)
        self.assertAlmostEqual(amplitude, 400.0, places=9)
        self.assertAlmostEqual(phase, 0.3, places=9)
        self.assertAlmostEqual(offset, 300.0, places=9)
        self.assertLess(np.max(np.abs(residual)), 1e-9)

    def test_harmonics(self):
        # Harmonics of 3 and 4 at 3 and 5 times 31 cycles (29 and 27 after folding) leave a residual
        # of 5 / sqrt(2) rms, so 20 log10(400 / 5) = 38.06 dB.
        record = (512 + self.coherent(400.0, 31, 64) + self.coherent(3.0, 93, 64, phase=1.0)
                  + self.coherent(4.0, 155, 64, phase=2.0))
        self.assertAlmostEqual(sndr.sinad(record, 31), 38.06, delta=0.005)

    def test_wrong_frequency(self):
        record = np.floor(512 + self.coherent(512 * 10 ** (-0.5 / 20), 31, 64))
        self.assertGreater(sndr.sinad(record, 31), 60.0)
        self.assertLess(sndr.sinad(record, 29), 0.0)
        for cycles, message in ((30, "shares the factor 2 with 64"), (32, "not between 0 and half"),
                                (0, "not between 0 and half"), (31.5, "not a whole number")):
            with self.assertRaisesRegex(sndr.RecordError, message):
                sndr.sinad(record, cycles)

    def test_short_record(self):
        record = np.floor(512 + self.coherent(400.0, 7, 15))
        with self.assertRaisesRegex(sndr.RecordError, "holds 15 samples, fewer than the 16"):
            sndr.sinad(record, 7)
        self.assertGreater(sndr.sinad(np.floor(512 + self.coherent(400.0, 7, 16)), 7), 50.0)

    def test_non_finite_and_constant_records(self):
        record = np.floor(512 + self.coherent(400.0, 31, 64))
        for value in (np.nan, np.inf, -np.inf):
            broken = record.copy()
            broken[40] = value
            with self.assertRaisesRegex(sndr.RecordError, "1 non-finite values, the first at index 40"):
                sndr.sinad(broken, 31)
        with self.assertRaisesRegex(sndr.RecordError, "constant at 511"):
            sndr.sinad(np.full(64, 511.0), 31)


class RecordFileTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = os.path.join(self.folder.name, "codes.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def frame_lines(self, codes):
        return "".join(f"frame {index + 1} code {int(code)}\n" for index, code in enumerate(codes))

    def run_command(self, path):
        return subprocess.run([sys.executable, os.path.join(ROOT, "analysis", "sndr.py"), path],
                              capture_output=True, text=True)

    def test_command_line(self):
        record = quantised_sine()
        result = self.run_command(self.write(self.frame_lines(record)))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 4)
        self.assertRegex(lines[0], r"^sndr_db = \d+\.\d{3}$")
        value = float(lines[0].split("=")[1])
        self.assertAlmostEqual(value, fitted_sndr(record), delta=0.001)
        self.assertAlmostEqual(float(lines[1].split("=")[1]), (value - 1.76) / 6.02, delta=0.001)
        self.assertEqual(lines[2:], ["codes_at_0 = 0", "codes_at_1023 = 0"])

    def test_codes_at_the_ends(self):
        record = quantised_sine()
        record[100:105] = 0
        record[600:603] = 1023
        result = self.run_command(self.write(self.frame_lines(record)))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[2:], ["codes_at_0 = 5", "codes_at_1023 = 3"])

    def test_bare_codes(self):
        record = quantised_sine()
        path = self.write("".join(f"{int(code)}\n" for code in record))
        np.testing.assert_array_equal(sndr.read_codes(path), record)

    def test_truncated_record(self):
        text = self.frame_lines(quantised_sine())
        path = self.write(text[:text.rindex("frame 1000 code")] + "frame 1000 co")
        with self.assertRaisesRegex(sndr.RecordError, "truncated"):
            sndr.read_codes(path)
        result = self.run_command(path)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("truncated", result.stderr)

    def test_record_of_the_wrong_length(self):
        for count in (1000, 1025):
            codes = np.resize(quantised_sine(), count)
            path = self.write(self.frame_lines(codes))
            with self.assertRaisesRegex(sndr.RecordError, f"holds {count} codes, not 1024"):
                sndr.read_codes(path)

    def test_missing_frame(self):
        lines = self.frame_lines(np.resize(quantised_sine(), 1025)).splitlines(keepends=True)
        del lines[500]
        with self.assertRaisesRegex(sndr.RecordError, "frame 502 follows frame 500"):
            sndr.read_codes(self.write("".join(lines)))

    def test_garbled_line(self):
        lines = self.frame_lines(quantised_sine()).splitlines(keepends=True)
        lines[40] = "frame 41 code 5x1\n"
        with self.assertRaisesRegex(sndr.RecordError, "line 41: cannot read 'frame 41 code 5x1'"):
            sndr.read_codes(self.write("".join(lines)))

    def test_code_out_of_range(self):
        lines = self.frame_lines(quantised_sine()).splitlines(keepends=True)
        lines[7] = "frame 8 code 1024\n"
        with self.assertRaisesRegex(sndr.RecordError, "code 1024 is above 1023"):
            sndr.read_codes(self.write("".join(lines)))


if __name__ == "__main__":
    unittest.main()
