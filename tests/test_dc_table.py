import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import dc_table  # noqa: E402

IDEAL = [988, 330, 37, 690, 181, 843, 466, 555]


def log(codes, errors=None):
    lines = ["unknown_decisions = 0"]
    for frame, (ideal, code) in enumerate(zip(IDEAL, codes), start=1):
        error = abs(code - ideal) if errors is None else errors[frame - 1]
        input_mv = (-1.2 + (ideal + 0.5) * 2.4 / 1024) * 1000
        lines.append(f"frame {frame} input_mv {input_mv:.4f} ideal {ideal} code {code}")
        lines.append(f"error_lsb = {error}")
    return lines


class DcTableTest(unittest.TestCase):
    def test_known_log(self):
        codes = [987, 330, 39, 690, 181, 843, 466, 555]
        rows = dc_table.parse(log(codes))
        self.assertEqual([row[3] for row in rows], codes)
        self.assertEqual([row[4] for row in rows], [1, 0, 2, 0, 0, 0, 0, 0])
        self.assertAlmostEqual(rows[2][1], -1112.109, places=2)

    def test_error_that_disagrees_with_codes_fails(self):
        errors = [0] * 8
        errors[2] = 1
        with self.assertRaises(ValueError):
            dc_table.parse(log([988, 330, 39, 690, 181, 843, 466, 555], errors))

    def test_missing_frame_fails(self):
        lines = log(IDEAL)
        with self.assertRaises(ValueError):
            dc_table.parse(lines[:-2])

    def test_garbled_line_fails(self):
        lines = log(IDEAL)
        lines[-1] = "error_lsb = "
        with self.assertRaises(ValueError):
            dc_table.parse(lines)

    def test_empty_log_fails(self):
        with self.assertRaises(ValueError):
            dc_table.parse([])


if __name__ == "__main__":
    unittest.main()
