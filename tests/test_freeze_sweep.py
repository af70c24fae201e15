# ---------------------------------------------------------------------------
# test_freeze_sweep.py    known answers for the odd and even code widths
# ---------------------------------------------------------------------------

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import freeze_sweep  # noqa: E402
from core_phase import BenchError  # noqa: E402

THRESHOLD = 0.4


def sweep(crossing_steps, steps=40):
    """Frozen voltages of a ring whose node k crosses at crossing_steps[k], alternately rising and falling."""
    result = []
    for step in range(steps):
        voltages = []
        for node in range(9):
            crossing = crossing_steps.get(node)
            rising = node % 2 == 0
            if crossing is None:
                voltages.append(0.0 if rising else 0.8)
                continue
            # a frozen voltage that ramps through the threshold over four steps
            ramp = min(max((step - crossing) / 4.0 + 0.5, 0.0), 1.0) * 0.8
            voltages.append(ramp if rising else 0.8 - ramp)
        result.append((voltages, THRESHOLD))
    return result


class Widths(unittest.TestCase):

    def test_known_answer(self):
        # rising node 0 at 5.5, falling node 1 at 19.5 (width 1.4 LSB), rising
        # node 2 at 25.5 (width 0.6 LSB): difference 0.8 LSB, mean 1.0 LSB
        found = freeze_sweep.crossings(sweep({0: 5.5, 1: 19.5, 2: 25.5}))
        self.assertEqual([(node, rising) for _, node, rising in found], [(0, True), (1, False), (2, True)])
        self.assertAlmostEqual(found[1][0], 19.5, places=9)
        largest, mean = freeze_sweep.odd_even(found, 10.0)
        self.assertAlmostEqual(largest, 0.8, places=9)
        self.assertAlmostEqual(mean, 1.0, places=9)

    def test_equal_widths(self):
        found = freeze_sweep.crossings(sweep({0: 5.0, 1: 15.0, 2: 25.0, 3: 35.0}))
        largest, mean = freeze_sweep.odd_even(found, 10.0)
        self.assertAlmostEqual(largest, 0.0, places=9)
        self.assertAlmostEqual(mean, 1.0, places=9)

    def test_too_few_crossings_fail(self):
        with self.assertRaises(BenchError):
            freeze_sweep.odd_even(freeze_sweep.crossings(sweep({0: 5.5, 1: 19.5})), 10.0)

    def test_two_rising_codes_in_a_row_fail(self):
        with self.assertRaises(BenchError):
            freeze_sweep.odd_even(freeze_sweep.crossings(sweep({0: 5.5, 2: 19.5, 1: 25.5})), 10.0)


class Runs(unittest.TestCase):

    def test_garbled_log_fails(self):
        log = "".join(f"ha{k} = 0.{k}\n" for k in range(9)) + "vring_avg = 0.78\n"
        voltages, threshold = freeze_sweep.frozen(log, 0)
        self.assertAlmostEqual(voltages[3], 0.3)
        self.assertAlmostEqual(threshold, 0.39)
        with self.assertRaises(BenchError):
            freeze_sweep.frozen(log.replace("ha3 = 0.3", "ha3 = 0.3q"), 0)
        with self.assertRaises(BenchError):
            freeze_sweep.frozen(log.replace("ha3 = 0.3\n", ""), 0)
        with self.assertRaises(BenchError):
            freeze_sweep.frozen(log, 1)

    def test_deck_sets_both_parameters(self):
        template = "* title\n.param vring_set = 0.84\n.param freeze_at = 8.33n\n.end\n"
        deck = freeze_sweep.assemble(template, "/h", "/n", [], 0.7758, 8.2)
        self.assertIn(".param vring_set = 0.7758", deck)
        self.assertIn(".param freeze_at = 8.20000n", deck)
        with self.assertRaises(BenchError):
            freeze_sweep.assemble("* title\n.param vring_set = 0.84\n.end\n", "/h", "/n", [], 0.78, 8.2)


if __name__ == "__main__":
    unittest.main()
