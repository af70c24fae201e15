# ---------------------------------------------------------------------------
# test_ring_mismatch.py    known answers for the ring mismatch bench
# ---------------------------------------------------------------------------

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ring_mismatch  # noqa: E402
from core_phase import BenchError  # noqa: E402

# phase m is 40 + m ps, so stage k holds phases k and k + 9
WIDTHS = [40.0 + number for number in range(1, 19)]
PERIOD = sum(WIDTHS)


def figures(widths=WIDTHS, period=PERIOD):
    values = {f"phase{number}": width for number, width in enumerate(widths, 1)}
    values.update(period_ps=period, stage_ps=period / 18, ring_ua=480.0)
    return values


class StageDelays(unittest.TestCase):

    def test_known_answer(self):
        delays = ring_mismatch.stage_delays(WIDTHS, PERIOD)
        self.assertEqual(len(delays), 9)
        self.assertAlmostEqual(delays[0], (49.0 + 58.0) / 2)
        self.assertAlmostEqual(delays[1], (41.0 + 50.0) / 2)
        self.assertAlmostEqual(delays[8], (48.0 + 57.0) / 2)
        self.assertAlmostEqual(sum(delays) * 2, PERIOD)

    def test_rise_and_fall_differences_cancel(self):
        widths = [44.0, 56.0] * 9
        delays = ring_mismatch.stage_delays(widths, sum(widths))
        for delay in delays:
            self.assertAlmostEqual(delay, 50.0)

    def test_garbled_widths_fail(self):
        with self.assertRaises(BenchError):
            ring_mismatch.stage_delays(WIDTHS[:17], PERIOD)
        with self.assertRaises(BenchError):
            ring_mismatch.stage_delays([-5.0] + WIDTHS[1:], PERIOD)
        with self.assertRaises(BenchError):
            ring_mismatch.stage_delays(WIDTHS, 2 * PERIOD)


class Step(unittest.TestCase):

    def test_step_of_the_one_transient(self):
        deck = ring_mismatch.coarser("* t\n.control\ntran 10p 8n\nmeas tran x avg v(a) from=2n to=8n\n.endc\n")
        self.assertIn("\ntran 20p 8n\nmeas tran x", deck)
        self.assertNotIn("10p", deck)

    def test_deck_without_its_transient_fails(self):
        with self.assertRaises(BenchError):
            ring_mismatch.coarser("* t\n.control\ntran 5p 8n\n.endc\n")
        with self.assertRaises(BenchError):
            ring_mismatch.coarser("* t\ntran 10p 8n\ntran 10p 4n\n")


class Report(unittest.TestCase):

    def test_names_and_spreads(self):
        lines = ring_mismatch.report(0.7758, figures())
        values = dict(line.split(" = ") for line in lines)
        self.assertEqual(values["vring"], "0.7758")
        self.assertEqual(values["stage1_ps"], "45.500")
        self.assertEqual(values["stage0_ps"], "53.500")
        self.assertEqual(values["stage_spread_ps"], "8.000")
        self.assertEqual(values["phase18_ps"], "58.000")
        self.assertEqual(values["phase_spread_ps"], "17.000")
        self.assertEqual(len([name for name in values if name.startswith("stage") and name[5].isdigit()]), 9)

    def test_missing_phase_fails(self):
        values = figures()
        del values["phase12"]
        with self.assertRaises(BenchError):
            ring_mismatch.report(0.7758, values)


if __name__ == "__main__":
    unittest.main()
