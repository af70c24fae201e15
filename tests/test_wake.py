# ---------------------------------------------------------------------------
# test_wake.py    known answers for the wake-up measurement
# ---------------------------------------------------------------------------

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wake  # noqa: E402

VDD = 1.2


def waves(settle_tau_ns=50.0, start=0.75, ready_at=400.0, valid_at=470.0, starts=(), end=480.0,
          gated=tuple(10.0 + k * 66.26 for k in range(1, 8))):
    """Synthetic waves at 0.1 ns: vring approaching 0.80 V from START, steps on ready and valid,
    and a gated stop clock high for 33 ns from each time in GATED."""
    times = [k * 0.1 for k in range(int(end * 10) + 1)]
    vring = [0.80 + (start - 0.80) * math.exp(-max(0.0, t - 10.1) / settle_tau_ns) for t in times]
    ready = [VDD if ready_at is not None and t >= ready_at else 0.0 for t in times]
    valid = [VDD if valid_at is not None and t >= valid_at else 0.0 for t in times]
    run = [VDD if any(s <= t < s + 20 for s in starts) else 0.0 for t in times]
    stop = [VDD if any(g <= t < g + 33 for g in gated) else 0.0 for t in times]
    return {"time": [t * 1e-9 for t in times], "v(vring)": vring, "v(ready)": ready, "v(valid)": valid,
            "v(xdut.xana.run)": run, "v(xdut.xana.stop_gated)": stop}


def figures(lines):
    return dict(line.split(" = ") for line in lines)


class Settling(unittest.TestCase):

    def test_known_answer_from_below_and_above(self):
        # 0.05 V away decays to 8 mV (1 % of 0.80 V) after tau ln(6.25)
        expected = 10.1 + 50.0 * math.log(0.05 / 0.008)
        for start in (0.75, 0.85):
            w = waves(start=start)
            settled = wake.settled_at([t * 1e9 for t in w["time"]], w["v(vring)"], 0.80, 10.1)
            self.assertAlmostEqual(settled, expected, delta=0.1)

    def test_ends_outside_fails(self):
        w = waves(settle_tau_ns=400.0)
        with self.assertRaises(wake.WakeError):
            wake.settled_at([t * 1e9 for t in w["time"]], w["v(vring)"], 0.80, 10.1)

    def test_never_outside_is_release(self):
        w = waves(start=0.801)
        self.assertEqual(wake.settled_at([t * 1e9 for t in w["time"]], w["v(vring)"], 0.80, 10.1), 10.1)


class Edges(unittest.TestCase):

    def test_rise_interpolated(self):
        self.assertEqual(wake.rises([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.2, 1.2], 0.6), [1.5])
        self.assertEqual(wake.rises([0.0, 1.0, 2.0], [1.2, 0.0, 0.0], 0.6), [])

    def test_false_starts(self):
        self.assertEqual(wake.false_starts([12.0, 50.0], [10.0]), 1)
        self.assertEqual(wake.false_starts([9.0], [10.0]), 1)
        self.assertEqual(wake.false_starts([14.9], [10.0]), 0)


class Judge(unittest.TestCase):

    def test_known_answer(self):
        lines, missing = wake.judge(waves(), 0.80, 10.1, 10.0, 66.26, VDD)
        result = figures(lines)
        settled = 50.0 * math.log(0.05 / 0.008)
        self.assertIsNone(missing)
        self.assertAlmostEqual(float(result["settled_ns"]), settled, delta=0.1)
        self.assertAlmostEqual(float(result["ready_ns"]), 400.0 - 10.1, delta=0.1)
        self.assertAlmostEqual(float(result["ready_margin_ns"]), 400.0 - 10.1 - settled, delta=0.1)
        self.assertAlmostEqual(float(result["wake_ns"]), 470.0 - 10.1, delta=0.1)
        self.assertEqual(result["false_starts"], "0")

    def test_wake_is_the_later_time(self):
        lines, _ = wake.judge(waves(settle_tau_ns=60.0, valid_at=60.0), 0.80, 10.1, 10.0, 66.26, VDD)
        result = figures(lines)
        self.assertEqual(result["wake_ns"], result["settled_ns"])

    def test_no_valid_code_keeps_margin(self):
        lines, missing = wake.judge(waves(valid_at=None), 0.80, 10.1, 10.0, 66.26, VDD)
        result = figures(lines)
        self.assertIn("ready_margin_ns", result)
        self.assertNotIn("wake_ns", result)
        self.assertIn("valid", missing)

    def test_unsettled_supply_leaves_settling_out(self):
        # 0.05 V below with tau 400 ns is still 1.5 % low at 480 ns
        lines, missing = wake.judge(waves(settle_tau_ns=400.0), 0.80, 10.1, 10.0, 66.26, VDD)
        result = figures(lines)
        self.assertIn("vring", missing)
        self.assertNotIn("settled_ns", result)
        self.assertNotIn("wake_ns", result)
        self.assertNotIn("ready_margin_ns", result)
        self.assertAlmostEqual(float(result["ready_ns"]), 400.0 - 10.1, delta=0.1)
        error = -5.0 * math.exp(-(480.0 - 10.1) / 400.0) / 0.80
        self.assertAlmostEqual(float(result["vring_end_error_pct"]), error, delta=0.01)

    def test_start_without_hit_counted(self):
        # hits lie 30 ns before each edge at 10 + k 66.26 ns
        lines, _ = wake.judge(waves(starts=(47.0, 120.0)), 0.80, 10.1, 10.0, 66.26, VDD)
        self.assertEqual(figures(lines)["false_starts"], "1")


class GatedEdges(unittest.TestCase):

    def test_known_answer(self):
        # gated edges at 10 + k 66.26 ns: five by 400 ns, six by 470 ns
        result = figures(wake.judge(waves(), 0.80, 10.1, 10.0, 66.26, VDD)[0])
        self.assertEqual(result["ready_edge"], "5")
        self.assertEqual(result["valid_edge"], "6")

    def test_edge_at_release_counts(self):
        # a release while stop is high gives an early gated edge at the release itself
        gated = (10.1,) + tuple(10.0 + k * 66.26 for k in range(1, 8))
        result = figures(wake.judge(waves(gated=gated), 0.80, 10.1, 10.0, 66.26, VDD)[0])
        self.assertEqual(result["ready_edge"], "6")

    def test_ready_before_and_after_an_edge(self):
        # ready 3 ns after the 6th edge counts it, 3 ns before it does not
        sixth = 10.0 + 6 * 66.26
        after = figures(wake.judge(waves(ready_at=sixth + 3.0), 0.80, 10.1, 10.0, 66.26, VDD)[0])
        before = figures(wake.judge(waves(ready_at=sixth - 3.0), 0.80, 10.1, 10.0, 66.26, VDD)[0])
        self.assertEqual(after["ready_edge"], "6")
        self.assertEqual(before["ready_edge"], "5")

    def test_no_ready_gives_no_count(self):
        lines, missing = wake.judge(waves(ready_at=None), 0.80, 10.1, 10.0, 66.26, VDD)
        self.assertNotIn("ready_edge", figures(lines))
        self.assertIn("ready", missing)

    def test_missing_clock_fails(self):
        w = waves()
        del w["v(xdut.xana.stop_gated)"]
        with self.assertRaises(wake.WakeError):
            wake.judge(w, 0.80, 10.1, 10.0, 66.26, VDD)


class Files(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_columns(self):
        path = self.write(" time v(vring)\n 0.0 0.5\n 1e-9 0.6\n")
        self.assertEqual(wake.read_waves(path)["v(vring)"], [0.5, 0.6])

    def test_garbled_fails(self):
        for text in (" time v(vring)\n 0.0 0.5x\n 1e-9 0.6\n", " time v(vring)\n 0.0\n",
                     " v(vring)\n 0.5\n", " time v(vring)\n 1e-9 0.5\n 0.0 0.6\n", ""):
            with self.assertRaises(wake.WakeError, msg=text):
                wake.read_waves(self.write(text))


if __name__ == "__main__":
    unittest.main()
