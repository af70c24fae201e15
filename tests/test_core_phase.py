# ---------------------------------------------------------------------------
# test_core_phase.py    known answers for the core phase bench
# ---------------------------------------------------------------------------

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import core_phase  # noqa: E402

NETLIST = """* extracted
.subckt mgro_core n0 n1 vss
X0 n0 n1 vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 n0 vss 2e-15
Cw1 n0 n1 3e-15
Cw2 n1 vss 1.5f
C3 x vss 9e-15
.ends
"""

TEMPLATE = """* ring_period.sp    title
.param vring_set = 0.84
Vring vring 0 {vring_set}
.include sg13g2_stdcell.spice
.end
"""

LOG = """period_ps = 810.0
stage_ps = 45.0
ring_ua = 600.5
phase_spread_ps = 5.2
vring_avg = 0.9299
"""


class Wiring(unittest.TestCase):

    def test_known_answer_with_coupling(self):
        totals = core_phase.node_wiring(NETLIST, nodes=["n0", "n1"])
        self.assertAlmostEqual(totals["n0"] * 1e15, 5.0, places=9)
        self.assertAlmostEqual(totals["n1"] * 1e15, 4.5, places=9)

    def test_spice_suffixes(self):
        self.assertAlmostEqual(core_phase.spice_number("25.7f") * 1e15, 25.7)
        self.assertAlmostEqual(core_phase.spice_number("2e-15") * 1e15, 2.0)
        self.assertAlmostEqual(core_phase.spice_number("0.3p") * 1e15, 300.0)
        self.assertIsNone(core_phase.spice_number("1.5ff"))
        self.assertIsNone(core_phase.spice_number("f"))

    def test_capacitor_to_itself_counts_once(self):
        totals = core_phase.node_wiring("Cw0 n0 n0 1e-15\n", nodes=["n0"])
        self.assertAlmostEqual(totals["n0"] * 1e15, 1.0, places=9)

    def test_garbled_value_fails(self):
        with self.assertRaises(core_phase.BenchError):
            core_phase.node_wiring("Cw0 n0 vss 2e-15x\n", nodes=["n0"])
        with self.assertRaises(core_phase.BenchError):
            core_phase.node_wiring("Cw0 n0 vss\n", nodes=["n0"])
        with self.assertRaises(core_phase.BenchError):
            core_phase.node_wiring("Cw0 n0 vss -2e-15\n", nodes=["n0"])


class Deck(unittest.TestCase):

    def test_supply_and_includes(self):
        deck = core_phase.assemble(TEMPLATE, "/h.spice", "/n.spice", ["/l.spice"], 0.93)
        lines = deck.splitlines()
        self.assertEqual(lines[1:4], [".include /h.spice", ".include /n.spice", ".include /l.spice"])
        self.assertIn(".param vring_set = 0.9300", lines)
        self.assertNotIn(".include sg13g2_stdcell.spice", lines)
        self.assertNotIn("* ring_period.sp    title", lines)

    def test_template_without_supply_fails(self):
        with self.assertRaises(core_phase.BenchError):
            core_phase.assemble("* t\n.end\n", "/h", "/n", [], 0.93)


class Search(unittest.TestCase):

    def test_power_law_found_in_two_steps(self):
        # phase = 50 ps (v / 0.70)^-3.5: the first step uses the guessed slope,
        # the second the slope measured from two runs
        def phase(v):
            return 50.0 * (v / 0.70) ** -3.5
        runs = [(0.84, phase(0.84))]
        runs.append((core_phase.next_supply(runs), phase(core_phase.next_supply(runs))))
        self.assertAlmostEqual(core_phase.next_supply(runs), 0.70, places=6)

    def test_first_step_direction(self):
        self.assertLess(core_phase.next_supply([(0.84, 40.0)]), 0.84)
        self.assertGreater(core_phase.next_supply([(0.84, 60.0)]), 0.84)

    def test_rising_phase_fails(self):
        with self.assertRaises(core_phase.BenchError):
            core_phase.next_supply([(0.80, 45.0), (0.85, 48.0)])


class Judge(unittest.TestCase):

    def test_known_answer(self):
        figures = core_phase.judge(LOG, 0)
        self.assertAlmostEqual(figures["stage_ps"], 45.0)
        self.assertAlmostEqual(figures["ring_ua"], 600.5)

    def test_failed_runs(self):
        with self.assertRaises(core_phase.BenchError):
            core_phase.judge(LOG, 1)
        with self.assertRaises(core_phase.BenchError):
            core_phase.judge(LOG + "doAnalyses: TRAN:  Timestep too small\n", 0)
        with self.assertRaises(core_phase.BenchError):
            core_phase.judge(LOG.replace("stage_ps = 45.0", "stage_ps = 4.5e1x"), 0)
        with self.assertRaises(core_phase.BenchError):
            core_phase.judge(LOG.replace("stage_ps = 45.0\n", ""), 0)

    def test_stopped_ring_fails(self):
        with self.assertRaises(core_phase.BenchError):
            core_phase.judge(LOG.replace("stage_ps = 45.0", "stage_ps = 4500.0"), 0)


if __name__ == "__main__":
    unittest.main()
