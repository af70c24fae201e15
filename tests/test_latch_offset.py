# ---------------------------------------------------------------------------
# test_latch_offset.py    the offset search of latch_offset.sp on an ideal latch
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
import unittest

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "latch_offset.sp")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ideal cells in place of the kit's inverters and the transistor latch: q
# follows the sign of in - ref - offset at once
STUBS = """.param vdd = 1.2
.param offset = {offset}
.subckt sg13g2_inv_2 y a vdd vss
By y vss V = v(vdd, vss) - v(a, vss)
.ends
.subckt sg13g2_inv_4 y a vdd vss
By y vss V = v(vdd, vss) - v(a, vss)
.ends
.subckt sa_latch in ref strobe q qb vdd vss
Bq  q  vss V = v(vdd, vss)*0.5*(1 + tanh(1e5*(v(in) - v(ref) - offset)))
Bqb qb vss V = v(vdd, vss) - v(q, vss)
.ends
"""


def run_deck(offset):
    with open(DECK, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not re.match(r"^\.include\s+sg13g2_stdcell\.spice", line)]
    deck = "\n".join([lines[0], STUBS.format(offset=offset)] + body) + "\n"
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "run.sp"), "w", encoding="utf-8") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


class Search(unittest.TestCase):

    def test_positive_offset(self):
        figures, _ = run_deck(0.005)
        self.assertAlmostEqual(figures["offset_mv"], 5.0, delta=0.2)
        self.assertAlmostEqual(figures["offset_swing_pct"], 100 * 5.0 / 660.0, delta=0.03)

    def test_negative_offset(self):
        figures, _ = run_deck(-0.0123)
        self.assertAlmostEqual(figures["offset_mv"], -12.3, delta=0.2)

    def test_offset_out_of_range_prints_none(self):
        figures, log = run_deck(0.15)
        self.assertNotIn("offset_mv", figures)
        self.assertIn("outside", log)


if __name__ == "__main__":
    unittest.main()
