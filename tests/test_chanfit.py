# ---------------------------------------------------------------------------
# test_chanfit.py    known answers for the whole-channel fit
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import chanfit  # noqa: E402

VDD = 1.2


def deck_log(conversions, vdd=VDD, skip=None, level=None):
    lines = ["Circuit: whole channel", "No. of Data Rows : 1234"]
    for k, (interval, code, valid) in enumerate(conversions, start=1):
        lines.append(f"c{k}_interval_ns = {interval}")
        for bit in range(chanfit.CODE_BITS):
            volts = vdd if code >> bit & 1 else 0.0
            name = f"c{k}_code{bit}"
            if name == skip:
                continue
            if level and name == level[0]:
                volts = level[1]
            lines.append(f"{name}                =  {volts:.6e}")
        lines.append(f"c{k}_valid = {vdd if valid else 0.0}")
    return "\n".join(lines) + "\n"


class EndpointLine(unittest.TestCase):

    def test_known_error(self):
        points = [(2.0, 40), (10.0, 200), (20.0, 403), (50.0, 1000)]
        error, slope = chanfit.endpoint_error(points)
        self.assertAlmostEqual(slope, 20.0)
        self.assertAlmostEqual(error, 3.0)

    def test_worst_either_order(self):
        base = [(2.0, 40), (50.0, 1000)]
        low_first = base + [(10.0, 200 + 1.2), (30.0, 600 - 2.5)]
        high_first = base + [(10.0, 200 - 2.5), (30.0, 600 + 1.2)]
        for points in (low_first, high_first, list(reversed(low_first))):
            self.assertAlmostEqual(chanfit.endpoint_error(points)[0], 2.5)

    def test_falling_codes_fail(self):
        with self.assertRaises(chanfit.FitError):
            chanfit.endpoint_error([(2.0, 1000), (20.0, 500), (50.0, 40)])


class PinDecode(unittest.TestCase):

    def test_code_and_bit_order(self):
        figures = chanfit.read_figures(deck_log([(2.0, 0x5A3, True), (9.0, 0x001, True),
                                                 (50.0, 0x800, False)]))
        codes = [(code, valid) for _, _, code, valid in chanfit.conversions(figures, VDD)]
        self.assertEqual(codes, [(0x5A3, True), (0x001, True), (0x800, False)])

    def test_missing_pin_fails(self):
        figures = chanfit.read_figures(deck_log([(2.0, 7, True)], skip="c1_code3"))
        with self.assertRaises(chanfit.FitError):
            chanfit.conversions(figures, VDD)

    def test_middle_level_fails(self):
        figures = chanfit.read_figures(deck_log([(2.0, 7, True)], level=("c1_code1", 0.6)))
        with self.assertRaises(chanfit.FitError):
            chanfit.conversions(figures, VDD)

    def test_garbled_number_fails(self):
        for value in ("0.7767x", "1.2e-0.3", "nan", "--1"):
            with self.assertRaises(chanfit.FitError, msg=value):
                chanfit.read_figures(f"c1_code0 = {value}\n")

    def test_trailing_fields_read(self):
        figures = chanfit.read_figures("settled_vring =  7.767938e-01 from=  2.0e-07 to=  3.0e-07\n")
        self.assertAlmostEqual(figures["settled_vring"], 0.7767938)

    def test_no_conversion_fails(self):
        with self.assertRaises(chanfit.FitError):
            chanfit.conversions(chanfit.read_figures("nothing here\n"), VDD)


class CommandLine(unittest.TestCase):

    def run_fit(self, text, *extra):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            if text is not None:
                with open(path, "w", encoding="utf-8") as handle:
                    handle.write(text)
            return subprocess.run([sys.executable, chanfit.__file__, path, "--vdd", str(VDD), *extra],
                                  capture_output=True, text=True, check=False)

    def test_prints_figure(self):
        intervals = [2, 9, 16, 23, 30, 37, 44, 50]
        codes = [round(20 * t) for t in intervals]
        codes[3] += 1
        result = self.run_fit(deck_log([(t, c, True) for t, c in zip(intervals, codes)]), "--expect", "8")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("max_error_lsb = 1.0000", result.stdout)
        self.assertIn("lsb_ps = 50.000", result.stdout)

    def test_invalid_conversion_fails(self):
        result = self.run_fit(deck_log([(2.0, 40, True), (20.0, 400, False), (50.0, 1000, True)]))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("max_error_lsb", result.stdout)

    def test_count_short_fails(self):
        result = self.run_fit(deck_log([(2.0, 40, True), (20.0, 400, True), (50.0, 1000, True)]),
                              "--expect", "8")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_log_fails(self):
        self.assertNotEqual(self.run_fit(None).returncode, 0)


if __name__ == "__main__":
    unittest.main()
