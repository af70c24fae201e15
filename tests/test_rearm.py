# ---------------------------------------------------------------------------
# test_rearm.py    known answers for the rearm bench
# ---------------------------------------------------------------------------

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import chanfit  # noqa: E402
import rearm  # noqa: E402

VDD = 1.08
EDGE_NS = rearm.schedule(rearm.DECKS[rearm.TIMED_DECK])[0][rearm.TIMED_EDGE]
VRING = 0.878


def pins(name, code, valid, vdd=VDD):
    lines = [f"{name}_code{bit}      =  {vdd if code >> bit & 1 else 0.0:.6e} at=  7.6e-08"
             for bit in range(chanfit.CODE_BITS)]
    return lines + [f"{name}_valid = {vdd if valid else 0.0}"]


def timing(park_s=None, ends=None):
    """Timing lines of the line deck: events after the stop edge, park entries in s."""
    park_s = park_s or [-1] * 9
    ends = ends or [VRING * high for high in rearm.PARK_PATTERN]
    lines = [f"vring_level = {VRING}"]
    for name, after in (("capture", 2.7), ("repark", 3.1), ("rearm", 4.0)):
        lines.append(f"{name}_s = {(EDGE_NS + after) * 1e-9:.6e}")
    for k in range(9):
        lines += [f"park{k}_s = {park_s[k]:.6e}", f"park{k}_end = {ends[k]:.6e}"]
    return lines


def logs(rearm_codes, line_codes=(30, 990), rearm_valid=(True,) * 4, line_valid=(True, True), **timed):
    """Figures of every deck for the given codes; the rearm intervals follow the schedule."""
    figures = {}
    line = ["c1_interval_ns = 50.0"] + pins("c1", line_codes[1], line_valid[1])
    line += ["c2_interval_ns = 2.0"] + pins("c2", line_codes[0], line_valid[0])
    figures["line"] = chanfit.read_figures("\n".join(line + timing(**timed)))
    for k, (code, valid) in enumerate(zip(rearm_codes, rearm_valid), start=1):
        _, _, conversions = rearm.schedule(rearm.DECKS[f"hit{k}"])
        text = [f"c0_interval_ns = 40.0"] + pins("c0", 800, False)
        text += [f"c1_interval_ns = {conversions[1][2]}"] + pins("c1", code, valid)
        figures[f"hit{k}"] = chanfit.read_figures("\n".join(text))
    return figures


def on_line(interval, line_codes=(30, 990)):
    return line_codes[0] + (line_codes[1] - line_codes[0]) * (interval - 2.0) / 48.0


def rearm_intervals():
    return [rearm.schedule(rearm.DECKS[f"hit{k}"])[2][1][2] for k in range(1, 5)]


def result(lines):
    return dict(line.split(" = ") for line in lines)


class Schedule(unittest.TestCase):

    def test_rearm_hits_after_their_stop_edge(self):
        for k, after in enumerate(rearm.REARM_HITS_NS, start=1):
            edges, hits, conversions = rearm.schedule(rearm.DECKS[f"hit{k}"])
            self.assertAlmostEqual(edges[0] - hits[0], 40.0)
            self.assertAlmostEqual(hits[1] - edges[0], after)
            self.assertAlmostEqual(edges[1] - edges[0], 63.6618, places=3)
            self.assertEqual([role for _, role, _, _ in conversions], ["before", "rearm"])

    def test_longest_interval_at_the_fastest_clock(self):
        self.assertAlmostEqual(rearm_intervals()[0], 57.0, places=2)

    def test_line_conversions(self):
        edges, hits, conversions = rearm.schedule(rearm.DECKS["line"])
        self.assertEqual([interval for _, _, interval, _ in conversions], [50.0, 2.0])
        self.assertAlmostEqual(edges[1] - hits[0], 50.0)
        self.assertAlmostEqual(edges[2] - hits[1], 2.0)

    def test_hit_outside_the_period_fails(self):
        with self.assertRaises(rearm.RearmError):
            rearm.schedule([("before", 40.0, None), ("rearm", 70.0, rearm.PERIOD_NS)])

    def test_stop_high_time_fits_the_shortest_period(self):
        self.assertEqual(rearm.stop_high([3.0, 23.0, 86.7]), 10.0)
        self.assertEqual(rearm.stop_high([3.0, 66.7]), rearm.STOP_HIGH_NS)


class Judge(unittest.TestCase):

    def test_known_answer(self):
        codes = [round(on_line(t)) for t in rearm_intervals()]
        codes[2] += 3
        figures = result(rearm.judge(logs(codes), VDD))
        self.assertEqual(figures["lsb_ps"], "50.000")
        self.assertEqual(figures["missed"], "0")
        self.assertAlmostEqual(float(figures["hit3_error_lsb"]),
                               codes[2] - on_line(rearm_intervals()[2]), places=3)
        self.assertAlmostEqual(float(figures["error_lsb"]), 3.0, delta=0.5)
        self.assertEqual(figures["capture_ns"], "2.700")
        self.assertEqual(figures["rearm_ns"], "4.000")

    def test_low_code_gives_a_negative_error(self):
        codes = [round(on_line(t)) for t in rearm_intervals()]
        codes[0] -= 11
        figures = result(rearm.judge(logs(codes), VDD))
        self.assertLess(float(figures["hit1_error_lsb"]), -10.0)
        self.assertGreater(float(figures["error_lsb"]), 10.0)

    def test_missed_hit_is_counted_and_not_fitted(self):
        codes = [round(on_line(t)) for t in rearm_intervals()]
        figures = result(rearm.judge(logs(codes, rearm_valid=(False, True, True, False)), VDD))
        self.assertEqual(figures["missed"], "2")
        self.assertNotIn("hit1_error_lsb", figures)
        self.assertIn("hit2_error_lsb", figures)

    def test_no_hit_taken_prints_no_error(self):
        figures = result(rearm.judge(logs([0] * 4, rearm_valid=(False,) * 4), VDD))
        self.assertEqual(figures["missed"], "4")
        self.assertNotIn("error_lsb", figures)

    def test_invalid_line_conversion_fails(self):
        with self.assertRaises(rearm.RearmError):
            rearm.judge(logs([1100] * 4, line_valid=(True, False)), VDD)

    def test_missing_deck_fails(self):
        figures = logs([1100] * 4)
        del figures["hit2"]
        with self.assertRaises(rearm.RearmError):
            rearm.judge(figures, VDD)

    def test_missing_pin_fails(self):
        figures = logs([1100] * 4)
        del figures["hit3"]["c1_code5"]
        with self.assertRaises(chanfit.FitError):
            rearm.judge(figures, VDD)

    def test_garbled_number_fails(self):
        with self.assertRaises(chanfit.FitError):
            chanfit.read_figures("c1_code3 = 1.0.8\n")


class Park(unittest.TestCase):

    def test_latest_node_sets_the_time_in_both_orders(self):
        entries = [-1] * 9
        entries[2] = (EDGE_NS + 1.5) * 1e-9
        entries[6] = (EDGE_NS + 3.25) * 1e-9
        figures = rearm.judge(logs([1100] * 4, park_s=entries), VDD)
        self.assertEqual(result(figures)["park_ns"], "3.250")
        entries[2], entries[6] = entries[6], entries[2]
        figures = rearm.judge(logs([1100] * 4, park_s=entries), VDD)
        self.assertEqual(result(figures)["park_ns"], "3.250")

    def test_nodes_already_parked_give_zero(self):
        self.assertEqual(result(rearm.judge(logs([1100] * 4), VDD))["park_ns"], "0.000")

    def test_node_left_unparked_fails(self):
        ends = [VRING * high for high in rearm.PARK_PATTERN]
        ends[3] = 0.5 * VRING
        with self.assertRaises(rearm.RearmError):
            rearm.judge(logs([1100] * 4, ends=ends), VDD)

    def test_missing_park_measure_fails(self):
        figures = logs([1100] * 4)
        del figures["line"]["park4_s"]
        with self.assertRaises(rearm.RearmError):
            rearm.judge(figures, VDD)


if __name__ == "__main__":
    unittest.main()
