# ---------------------------------------------------------------------------
# test_power.py    known answers for the power bench's judgement
# ---------------------------------------------------------------------------

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import chanfit  # noqa: E402
import power  # noqa: E402

STATE = {"vring": 0.770, "gate": 0.546, "zero": 0.547, "span": 1e-4}


def deck_log(**changes):
    """A power deck's log: 1.5 mA from vdd, 10 uA of bias, a 28 ns conversion in 65 ns.

    The 8 ns after the conversion's stop edge draw 0.2 mA more than after the empty one."""
    measured = {"supply": 1.2, "idd": -1.5e-3, "ibias": 10e-6, "switched": 1.2,
                "main_on": 1.2 * 28 / 65, "dummy_on": 1.2 * 37 / 65, "window_ns": 65.0,
                "idd_first_dead": -1.4e-3, "idd_last_dead": -1.6e-3, "dead_ns": 8.0,
                "vring_first": 0.774, "vring_last": 0.768}
    measured.update(changes)
    lines = ["Circuit: * power", "Note: Dynamic gmin stepping completed"]
    for name, value in measured.items():
        if value is not None:
            lines.append(f"{name:<20}=  {value:.6e} from=  3.2e-09 to=  6.8e-08")
    return "\n".join(lines) + "\n"


def judged(text):
    return dict(line.split(" = ") for line in power.judge(chanfit.read_figures(text), STATE))


class Judge(unittest.TestCase):

    def test_known_answer(self):
        result = judged(deck_log())
        self.assertEqual(result["power_mw"], "1.8415")
        self.assertEqual(result["vdd_ma"], "1.5246")
        self.assertEqual(result["dead_ua"], "24.615")
        self.assertEqual(result["ibias_ua"], "10.000")
        self.assertEqual(result["main_ns"], "28.000")
        self.assertEqual(result["dummy_ns"], "37.000")
        self.assertEqual(result["parked_ns"], "0.000")
        self.assertEqual(result["vring_first_error_mv"], "4.000")
        self.assertEqual(result["vring_last_error_mv"], "-2.000")

    def test_power_follows_supply(self):
        result = judged(deck_log(supply=1.32, switched=1.32, main_on=1.32 * 28 / 65,
                                 dummy_on=1.32 * 37 / 65))
        self.assertEqual(result["power_mw"], "2.0257")

    def test_dead_time_order(self):
        result = judged(deck_log(idd_first_dead=-1.6e-3, idd_last_dead=-1.4e-3))
        self.assertEqual(result["dead_ua"], "-24.615")
        self.assertEqual(result["power_mw"], "1.7825")

    def test_vdd_current_sign(self):
        with self.assertRaises(power.PowerError):
            judged(deck_log(idd=1.5e-3, ibias=-10e-6))

    def test_ring_times_swapped(self):
        with self.assertRaises(power.PowerError):
            judged(deck_log(main_on=1.2 * 37 / 65, dummy_on=1.2 * 28 / 65))

    def test_no_conversion_fails(self):
        with self.assertRaises(power.PowerError):
            judged(deck_log(main_on=0.0, dummy_on=1.2))

    def test_late_start_fails(self):
        with self.assertRaises(power.PowerError):
            judged(deck_log(main_on=1.2 * 24 / 65, dummy_on=1.2 * 41 / 65))

    def test_both_rings_parked_fails(self):
        with self.assertRaises(power.PowerError):
            judged(deck_log(dummy_on=1.2 * 35 / 65))

    def test_supply_drift_fails_either_way(self):
        for vring in (0.740, 0.800):
            with self.subTest(vring=vring), self.assertRaises(power.PowerError):
                judged(deck_log(vring_last=vring))
            with self.subTest(first=vring), self.assertRaises(power.PowerError):
                judged(deck_log(vring_first=vring))

    def test_missing_figure_fails(self):
        for name in power.MEASURED:
            with self.subTest(name=name), self.assertRaises(power.PowerError):
                judged(deck_log(**{name: None}))

    def test_garbled_figure_fails(self):
        text = deck_log().replace("-1.500000e-03", "-1.5e-0x3")
        with self.assertRaises(chanfit.FitError):
            judged(text)

    def test_dead_time_outside_window_fails(self):
        for dead_ns in (0.0, 70.0):
            with self.subTest(dead_ns=dead_ns), self.assertRaises(power.PowerError):
                judged(deck_log(dead_ns=dead_ns))

    def test_switched_supply_off_fails(self):
        with self.assertRaises(power.PowerError):
            judged(deck_log(switched=0.0))


if __name__ == "__main__":
    unittest.main()
