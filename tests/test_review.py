# ---------------------------------------------------------------------------
# test_review.py    known answers for the design review's runs
# ---------------------------------------------------------------------------

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import chan  # noqa: E402
import chanfit  # noqa: E402
import review  # noqa: E402

VDD = 1.2


def sample_log(name, code, valid, vdd=VDD):
    lines = [f"{name}_code{bit}      =  {vdd if code >> bit & 1 else 0.0:.6e} at=  8.5e-08"
             for bit in range(chanfit.CODE_BITS)]
    return "\n".join(lines + [f"{name}_valid = {vdd if valid else 0.0}"]) + "\n"


def step_log(name, at, high, low, ripple):
    return (f"{name}_at     =  {at:.6e} at=  1.0e-07\n"
            f"{name}_high   =  {high:.6e} from=  1.0e-07 to=  1.02e-07\n"
            f"{name}_low    =  {low:.6e} from=  1.0e-07 to=  1.02e-07\n"
            f"{name}_ripple =  {ripple:.6e} from=  0.98e-07 to=  1.0e-07\n")


class Timeline(unittest.TestCase):

    def test_known_schedule(self):
        edges, hits, samples = review.timeline([("a", 70.0, 13.0), ("b", 63.0, None)], first_edge=5.0)
        self.assertEqual(edges, [5.0, 75.0, 138.0])
        self.assertEqual(hits, [18.0])
        self.assertEqual(samples, [("a", 85.0, 57.0), ("b", 148.0, None)])

    def test_r1_intervals_and_dead_hit(self):
        edges, hits, samples = review.timeline(review.R1_DECKS["r1_range"])
        intervals = [interval for _, _, interval in samples]
        self.assertEqual(intervals[:2], [57.0, 60.0])
        self.assertAlmostEqual(hits[-1] - edges[-2], review.DEAD_HIT_NS)
        self.assertAlmostEqual(edges[1] - edges[0], 70.0)

    def test_r3_same_interval_at_both_hit_times(self):
        for deck, periods in review.R3_DECKS.items():
            edges, hits, samples = review.timeline(periods)
            self.assertEqual([interval for _, _, interval in samples[1:]], [30.0, 30.0])
            after = [hit - edge for hit, edge in zip(hits, edges[1:])]
            expected = review.EARLY_HIT_NS if "early" in deck else review.LATE_HIT_NS
            for gap in after:
                self.assertAlmostEqual(gap, expected)

    def test_decks_within_time_budget(self):
        for periods in list(review.R1_DECKS.values()) + list(review.R3_DECKS.values()):
            _, _, samples = review.timeline(periods)
            self.assertLess(max(time for _, time, _ in samples), 250.0)

    def test_hit_outside_period_fails(self):
        with self.assertRaises(review.ReviewError):
            review.timeline([("a", 30.0, 31.0)])

    def test_too_many_hits_fail(self):
        with self.assertRaises(review.ReviewError):
            review.timeline([(f"p{k}", 64.0, 10.0) for k in range(review.SIPM_HITS + 1)])


class Samples(unittest.TestCase):

    def test_known_code(self):
        figures = chanfit.read_figures(sample_log("range57", 1338, True) + sample_log("dead", 0, False))
        self.assertEqual(review.sample_code(figures, "range57", VDD), (1338, True))
        self.assertEqual(review.sample_code(figures, "dead", VDD), (0, False))

    def test_missing_bit_fails(self):
        text = "\n".join(line for line in sample_log("empty", 5, False).splitlines()
                         if not line.startswith("empty_code7 "))
        with self.assertRaises(chanfit.FitError):
            review.sample_code(chanfit.read_figures(text), "empty", VDD)

    def test_garbled_level_fails(self):
        text = sample_log("empty", 5, False).replace("empty_valid = 0.0", "empty_valid = 0.61")
        with self.assertRaises(chanfit.FitError):
            review.sample_code(chanfit.read_figures(text), "empty", VDD)


class VringStep(unittest.TestCase):

    def test_known_step(self):
        figures = chanfit.read_figures(step_log("r3_late_stop2", 0.8000, 0.8003, 0.7994, 0.0002))
        step, ripple = review.vring_step(figures, "r3_late_stop2")
        self.assertAlmostEqual(step, 0.6)
        self.assertAlmostEqual(ripple, 0.2)

    def test_missing_extreme_fails(self):
        text = step_log("r3_late_hit1", 0.8, 0.8003, 0.7994, 0.0002)
        text = "\n".join(line for line in text.splitlines() if "_low" not in line)
        with self.assertRaises(review.ReviewError):
            review.vring_step(chanfit.read_figures(text), "r3_late_hit1")

    def test_value_outside_extremes_fails(self):
        figures = chanfit.read_figures(step_log("r3_late_hit1", 0.81, 0.8003, 0.7994, 0.0002))
        with self.assertRaises(review.ReviewError):
            review.vring_step(figures, "r3_late_hit1")

    def test_crossing_never_found_fails(self):
        figures = chanfit.read_figures("r3_early_hit1_s = -1.00000e+00\n")
        with self.assertRaises(review.ReviewError):
            review.event_time(figures, "r3_early_hit1_s")
        with self.assertRaises(review.ReviewError):
            review.event_time(figures, "r3_early_hit2_s")


class Logs(unittest.TestCase):

    FAILED_MEASURE = ("Error: measure  t_valid  when(WHEN) : out of interval\n"
                      " meas tran t_valid when v(valid)=0.6 rise=1 failed!\n")

    def test_failed_measure_is_tolerated(self):
        self.assertEqual(review.deck_errors("No. of Data Rows : 21704\n" + self.FAILED_MEASURE), [])

    def test_other_error_is_reported(self):
        text = self.FAILED_MEASURE + "Error: unknown subckt: xdut sipm_in ibias slicetimer\n"
        self.assertEqual(len(review.deck_errors(text)), 1)

    def test_wake_known_answer(self):
        text = ("release_ns = 1.01e+01\nsettled_ns = 6.12e+02\nready_ns = 7.34e+02\n"
                "ready_margin_ns = 1.22e+02\nvalid_ns = 8.02e+02\nwake_ns = 8.02e+02\n")
        result = review.wake_figures(chanfit.read_figures(text))
        self.assertEqual(result, {"settled_ns": 612.0, "ready_ns": 734.0, "ready_margin_ns": 122.0,
                                  "valid_ns": 802.0, "wake_ns": 802.0})
        self.assertEqual(review.ready_edge(734.0, 10.1, 66.26), 11)

    def test_wake_without_valid_leaves_wake_out(self):
        text = ("release_ns = 10.1\nsettled_ns = 612\nready_ns = 734\nready_margin_ns = 122\n"
                + self.FAILED_MEASURE)
        self.assertNotIn("wake_ns", review.wake_figures(chanfit.read_figures(text)))

    def test_wake_without_ready_fails(self):
        with self.assertRaises(review.ReviewError):
            review.wake_figures(chanfit.read_figures("release_ns = 10.1\nsettled_ns = 612\n"))


class Decks(unittest.TestCase):

    STATE = {"vring": 0.78, "gate": 0.6, "zero": 0.6, "span": 1e-4}

    def channel(self):
        edges, hits, samples = review.timeline(review.R3_DECKS["r3_early"])
        return review.channel_deck("t", "tt", "h", "n", "c", "s", self.STATE, edges, hits, samples)

    def test_extend_adds_saves_and_measures(self):
        text = review.extend_deck(self.channel(), ["xdut.xana.run"], ["meas tran x find v(vring) at=1n"])
        self.assertIn("save v(vring) v(valid) v(xdut.xana.run) v(code0)", text)
        self.assertLess(text.index("meas tran x find"), text.index("rusage time"))

    def test_extend_unknown_deck_fails(self):
        with self.assertRaises(review.ReviewError):
            review.extend_deck("* other deck\n.end\n", ["run"], [])

    def test_wake_period_and_includes(self):
        template = "wake bench\n.param period = 64.94n\nx $ROOT/spice/reg.spice\n"
        text = review.wake_deck(template, 63.6618, "h.spice", "n.spice", "s.spice", root="/p")
        lines = text.splitlines()
        self.assertEqual(lines[:4], ["wake bench", ".include h.spice", ".include n.spice",
                                     ".include s.spice"])
        self.assertIn(".param period = 63.6618n", lines)
        self.assertIn("x /p/spice/reg.spice", lines)

    def test_wake_without_period_fails(self):
        with self.assertRaises(review.ReviewError):
            review.wake_deck("wake bench\n.param release = 10.1n\n", 63.66, "h", "n", "s")

    def test_wake_clock_deck_has_one_period(self):
        with open(review.WAKE_TEMPLATE, encoding="utf-8") as handle:
            text = review.wake_deck(handle.read(), 66.26, "h", "n", "s")
        self.assertEqual(text.count(".param period"), 1)
        self.assertNotIn("$ROOT", text)


if __name__ == "__main__":
    unittest.main()
