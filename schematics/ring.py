# ---------------------------------------------------------------------------
# ring.py    MGRO ring, phase latch and counter-clock level shifter
# ---------------------------------------------------------------------------
"""Device lists of the ring cells, drawn into xschem schematics by draw.py.

usage: python3 schematics/ring.py FOLDER [CELL ...]
Writes CELL.sch and CELL.sym into FOLDER (stage before core) and prints the cells written.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet, make_symbol  # noqa: E402

GENERATOR = "schematics/ring.py"
L_MIN = 0.13

# ---------------------------------------------------------------------------
# mgro_stage
# ---------------------------------------------------------------------------

# input pairs: tap, PMOS width, NMOS width (um), reason; 1.7 times the first
# sizing, which reached 54 ps at slow_cold and 0.93 V on the drawn wiring
INPUTS = [
    ("in1", 2.55, 0.88, "lightest path, it switches last and only trims the edge"),
    ("in3", 3.57, 1.24, "middle path"),
    ("in5", 4.59, 1.6, "heaviest path, the earliest input sets the speed at slow_cold"),
]
INPUT_NMOS_L = 0.2



def stage(folder):
    sheet = Sheet("mgro_stage", "multi-path tri-state ring stage", GENERATOR, folder)
    sheet.ports_column([("in", "in1"), ("in", "in3"), ("in", "in5"), ("in", "en"), ("in", "enb"),
                        ("in", "park"), ("in", "parkb"), ("in", "park_low"), ("in", "park_highb"),
                        ("out", "out"), ("inout", "vring"), ("inout", "vss")])

    sheet.text(-400, -760, "input pairs, one per tap, sharing one enable pair next to out")
    sheet.text(-400, -730, "Weights 1 : 1.4 : 1.8 toward the earliest tap, 1.7 times the first sizing for the drawn wiring.")
    sheet.text(-400, -700, "NMOS inputs are 0.2 um long, where they carry more current than at 0.13 um and match better.")
    for index, (tap, pmos_w, nmos_w, reason) in enumerate(INPUTS):
        x = -400 + 400 * index
        sheet.mos("p", f"MPI{tap[-1]}", x, -500, d="pull_up", g=tap, s="vring", b="vring",
                  w=pmos_w, l=L_MIN, note=reason)
        sheet.mos("n", f"MNI{tap[-1]}", x, 100, d="pull_down", g=tap, s="vss", b="vss",
                  w=nmos_w, l=INPUT_NMOS_L, note="rise and fall phases equal at tt")
    sheet.mos("p", "MPE", 800, -300, d="out", g="enb", s="pull_up", b="vring", w=8.0, l=L_MIN, ng=2,
              note="gate swing only vring, so wide; two fingers halve the drain on out; 1.7 times as the inputs")
    sheet.mos("n", "MNE", 800, -100, d="out", g="en", s="pull_down", b="vss", w=2.38, l=L_MIN, ng=2,
              note="gate at vdd, narrow, sets the fall against the rise; 1.7 times as the inputs")

    sheet.text(-400, 300, "park devices, same drain load on every node")
    sheet.mos("n", "MNPARK", -400, 420, d="out", g="park_low", s="vss", b="vss", w=0.45, l=L_MIN,
              note="gate at vdd; parked within 10 percent 0.9 ns after park_ring at slow_cold")
    sheet.mos("p", "MPPARK", 0, 420, d="out", g="park_highb", s="vring", b="vring", w=1.2, l=L_MIN,
              note="gate drive only vring, so 2.7 times the NMOS; wider slows the ring")

    sheet.text(-400, 550, "Reset pull_up and pull_down while parked. Where all three inputs are off, the")
    sheet.text(-400, 580, "node would float and keep the last run, and the next start would differ.")
    sheet.mos("p", "MPRST", -400, 700, d="pull_up", g="parkb", s="vring", b="vring", w=0.3, l=L_MIN,
              note="minimum drive")
    sheet.mos("n", "MNRST", 0, 700, d="pull_down", g="park", s="vss", b="vss", w=0.15, l=L_MIN,
              note="minimum")
    return sheet


# ---------------------------------------------------------------------------
# mgro_core
# ---------------------------------------------------------------------------

# enable and park drivers: input, middle, output, first NMOS, first PMOS, second NMOS, second PMOS
DRIVERS = [
    ("en",    "en_mid",    "en_ring",    1.7,  3.4, 5.1, 6.64),
    ("enb",   "enb_mid",   "enb_ring",   3.84, 6.8, 13.56, 27.24),
    ("park",  "park_mid",  "park_ring",  0.45, 0.9, 0.9, 1.8),
    ("parkb", "parkb_mid", "parkb_ring", 0.45, 0.9, 0.9, 1.8),
]
DRIVER_NOTES = {
    "en":    ("about FO3 into the second stage; 1.7 times, as the enable gates",
              "long L, slow en_ring rise, same gate load as 10.2u/0.13u", "fast en_ring fall, freeze edge"),
    "enb":   ("about FO3 into the second stage; 1.7 times, as the enable gates",
              "nine 8u gates plus wire, freeze edge meets en_ring", "fast enb_ring fall, PMOS enable leads at start"),
    "park":  ("three times minimum, park_ring 0.26 ns after park at slow_cold", "sixteen park gates",
              "as MPPARK2"),
    "parkb": ("three times minimum, as park", "thirteen park gates", "as MPPARKB2"),
}

# node taps: one vring inverter on every node (um)
TAP_FIRST = (0.45, 0.45)

# tap of n0: ratioed level shift to vdd and the wire driver (um)
TAP_SHIFT = (0.3, 1.3)
TAP_BUFFER = (0.6, 0.6)
TAP_DRIVER = (1.6, 0.8)

# Start pattern: the fundamental mode's state as n5 begins to rise. A static start compresses the
# wavefront's first few phases, so n0, which clocks the counter, rises four phases later with a
# first pulse of full width.
START_PATTERN = (0, 1, 0, 1, 0, 0, 1, 0, 1)


def core(folder):
    sheet = Sheet("mgro_core", "nine-stage multi-path gated ring", GENERATOR, folder)
    ports = [("in", "en"), ("in", "enb"), ("in", "park"), ("in", "parkb")]
    ports += [("out", f"n{k}") for k in range(9)]
    ports += [("out", "tap"), ("inout", "vring"), ("inout", "vdd"), ("inout", "vss")]
    sheet.ports_column(ports, x=-1200, y=-800)

    sheet.text(-800, -2000, "ring, stage k fed from n(k-1), n(k-3) and n(k-5)")
    for k in range(9):
        low = START_PATTERN[k] == 0
        nets = {"in1": f"n{(k - 1) % 9}", "in3": f"n{(k - 3) % 9}", "in5": f"n{(k - 5) % 9}",
                "en": "en_ring", "enb": "enb_ring", "park": "park_ring", "parkb": "parkb_ring",
                "park_low": "park_ring" if low else "vss", "park_highb": "vdd" if low else "parkb_ring",
                "out": f"n{k}", "vring": "vring", "vss": "vss"}
        sheet.inst("mgro_stage.sym", f"XS{k}", -800 + 500 * (k % 3), -1900 + 300 * (k // 3), nets)

    sheet.text(-800, 0, "node wire loads: the drawn wiring of a node, coupling to the other nodes included")
    for k in range(9):
        sheet.wire_load(f"CW{k}", -800 + 120 * k, 100, f"n{k}", "vss", "25.7f",
                        note="extracted 25.3 to 25.7 fF" if k == 0 else "")

    sheet.text(-800, 250, "enable and park drivers, equal paths for en and enb")
    for index, (name, middle, out, first_n, first_p, second_n, second_p) in enumerate(DRIVERS):
        x = -800 + 500 * index
        tag = name.upper()
        first_note, second_p_note, second_n_note = DRIVER_NOTES[name]
        sheet.mos("p", f"MP{tag}1", x, 350, d=middle, g=name, s="vdd", b="vdd", w=first_p, l=L_MIN,
                  note=first_note)
        sheet.mos("n", f"MN{tag}1", x, 450, d=middle, g=name, s="vss", b="vss", w=first_n, l=L_MIN,
                  note=f"sets the edge timing of {out}")
        sheet.mos("p", f"MP{tag}2", x + 200, 350, d=out, g=middle, s="vdd", b="vdd", w=second_p,
                  l=0.2 if name == "en" else L_MIN, note=second_p_note)
        sheet.mos("n", f"MN{tag}2", x + 200, 450, d=out, g=middle, s="vss", b="vss", w=second_n, l=L_MIN,
                  note=second_n_note)
    sheet.text(-800, 530, "At start enb_ring falls before en_ring rises, so n0 rising on its PMOS leads n1 falling.")
    sheet.text(-800, 560, "At freeze the two edges meet, so every node stops at the same instant.")
    sheet.wire_load("CEN", -800, 620, "en_ring", "vss", "15f", note="ring-length wire")
    sheet.wire_load("CENB", -600, 620, "enb_ring", "vss", "15f", note="ring-length wire")
    sheet.wire_load("CPARK", -400, 620, "park_ring", "vss", "15f")
    sheet.wire_load("CPARKB", -200, 620, "parkb_ring", "vss", "15f")

    sheet.text(-800, 750, "taps, one vring inverter on every node and the gates of the level shift on its output")
    sheet.text(-800, 780, "so that all nodes see the same load")
    for k in range(9):
        x = -800 + 260 * k
        middle = f"tap_mid{k}"
        sheet.mos("p", f"MPT{k}", x, 900, d=middle, g=f"n{k}", s="vring", b="vring", w=TAP_FIRST[0], l=L_MIN,
                  note="about 3 percent of the node load" if k == 0 else "as on n0")
        sheet.mos("n", f"MNT{k}", x, 1000, d=middle, g=f"n{k}", s="vss", b="vss", w=TAP_FIRST[1], l=L_MIN)
        if k > 0:
            sheet.mos("p", f"MPS{k}", x + 100, 1150, d="vdd", g=middle, s="vdd", b="vdd", w=TAP_SHIFT[0], l=L_MIN,
                      note="gate load as MPTS")
            sheet.mos("n", f"MNS{k}", x + 100, 1250, d="vss", g=middle, s="vss", b="vss", w=TAP_SHIFT[1], l=L_MIN,
                      note="gate load as MNTS")

    sheet.text(-800, 1400, "tap of n0, shifted to vdd before the wire")
    sheet.text(-800, 1430, "A chain of ring-level inverters cannot swing 10 fF of wire and cnt_ls at 0.65 V, so the")
    sheet.text(-800, 1460, "shift is made here on a small load and tap runs at vdd. MPTS keeps only vdd - vring of gate")
    sheet.text(-800, 1490, "drive while tap_mid0 is high, so MNTS wins. While parked, MPTP cuts that current and")
    sheet.text(-800, 1520, "MNTK holds tap low, as n0 is, also with vring off.")
    sheet.mos("p", "MPTP", -800, 1600, d="tap_limit", g="park_ring", s="vdd", b="vdd", w=2.0, l=L_MIN,
              note="off while parked, wide so that it adds little to MPTS")
    sheet.mos("p", "MPTS", -800, 1700, d="tap_side", g="tap_mid0", s="tap_limit", b="vdd", w=TAP_SHIFT[0],
              l=L_MIN, note="minimum, so tap_side falls fast enough at fast_hot to keep a low pulse of 210 ps")
    sheet.mos("n", "MNTS", -800, 1850, d="tap_side", g="tap_mid0", s="vss", b="vss", w=TAP_SHIFT[1], l=L_MIN,
              note="pulls tap_side down at 0.65 V and slow_cold")
    sheet.mos("n", "MNTK", -500, 1850, d="tap_side", g="park_ring", s="vss", b="vss", w=0.3, l=L_MIN,
              note="holds tap_side low while parked")
    sheet.mos("p", "MPTB", -200, 1700, d="tap_buffer", g="tap_side", s="vdd", b="vdd", w=TAP_BUFFER[0], l=L_MIN,
              note="mid threshold: the ratioed fall at fast_hot and the weak rise at slow_cold balance")
    sheet.mos("n", "MNTB", -200, 1850, d="tap_buffer", g="tap_side", s="vss", b="vss", w=TAP_BUFFER[1], l=L_MIN,
              note="as MPTB")
    sheet.mos("p", "MPTD", 200, 1700, d="tap", g="tap_buffer", s="vdd", b="vdd", w=TAP_DRIVER[0], l=L_MIN,
              note="10 fF of wire and the cnt_ls input in about 60 ps")
    sheet.mos("n", "MNTD", 200, 1850, d="tap", g="tap_buffer", s="vss", b="vss", w=TAP_DRIVER[1], l=L_MIN,
              note="equal rise and fall")
    return sheet


# ---------------------------------------------------------------------------
# sa_latch
# ---------------------------------------------------------------------------

def latch(folder):
    sheet = Sheet("sa_latch", "StrongARM latch, PMOS input pair", GENERATOR, folder)
    sheet.ports_column([("in", "in"), ("in", "ref"), ("in", "strobe"), ("out", "q"), ("out", "qb"),
                        ("inout", "vdd"), ("inout", "vss")])

    sheet.text(-400, -700, "strobe inverter, evaluate while strobe is high")
    sheet.mos("p", "MPSTB", -400, -550, d="strobeb", g="strobe", s="vdd", b="vdd", w=0.6, l=L_MIN,
              note="reset edge, twice MNSTB")
    sheet.mos("n", "MNSTB", -400, -400, d="strobeb", g="strobe", s="vss", b="vss", w=0.3, l=L_MIN,
              note="drives tail and four reset gates")

    sheet.text(0, -700, "input stage")
    sheet.mos("p", "MTAIL", 100, -550, d="tail", g="strobeb", s="vdd", b="vdd", w=1.0, l=L_MIN,
              note="small drop at the slow corner")
    sheet.mos("p", "MPIN", 0, -380, d="x1", g="in", s="tail", b="vdd", w=1.0, l=L_MIN,
              note="resolves 1 mV in 1 ns at slow_cold, kickback grows with W")
    sheet.mos("p", "MPREF", 300, -380, d="x2", g="ref", s="tail", b="vdd", w=1.0, l=L_MIN, note="matches MPIN")

    sheet.text(600, -700, "Kickback cancellation. Source and drain on strobeb, so the channel charge that")
    sheet.text(600, -670, "leaves as strobeb falls offsets the charge that MPIN draws as tail rises.")
    sheet.mos("p", "MPDIN", 700, -550, d="strobeb", g="in", s="strobeb", b="vdd", w=0.45, l=L_MIN,
              note="input offset from kickback under 4 mV at all corners")
    sheet.mos("p", "MPDREF", 1000, -550, d="strobeb", g="ref", s="strobeb", b="vdd", w=0.45, l=L_MIN,
              note="same on ref")

    sheet.text(0, -250, "regeneration, o1 on the input side")
    sheet.mos("p", "MPX1", 0, -150, d="o1", g="o2", s="x1", b="vdd", w=0.5, l=L_MIN, note="light o nodes")
    sheet.mos("p", "MPX2", 300, -150, d="o2", g="o1", s="x2", b="vdd", w=0.5, l=L_MIN, note="matches MPX1")
    sheet.mos("n", "MNX1", 0, 50, d="o1", g="o2", s="vss", b="vss", w=0.2, l=L_MIN, note="light o nodes")
    sheet.mos("n", "MNX2", 300, 50, d="o2", g="o1", s="vss", b="vss", w=0.2, l=L_MIN, note="matches MNX1")

    sheet.text(0, 150, "reset to vss while strobe is low")
    for index, net in enumerate(["o1", "o2", "x1", "x2"]):
        sheet.mos("n", f"MNR{index + 1}", 250 * index, 250, d=net, g="strobeb", s="vss", b="vss", w=0.15,
                  l=L_MIN, note="minimum")

    sheet.text(0, 380, "outputs, q high when in is above ref")
    sheet.mos("p", "MPQ", 0, 480, d="q", g="o1", s="vdd", b="vdd", w=0.3, l=L_MIN, note="light o nodes")
    sheet.mos("n", "MNQ", 0, 630, d="q", g="o1", s="vss", b="vss", w=0.15, l=L_MIN, note="minimum")
    sheet.mos("p", "MPQB", 300, 480, d="qb", g="o2", s="vdd", b="vdd", w=0.3, l=L_MIN, note="matches MPQ")
    sheet.mos("n", "MNQB", 300, 630, d="qb", g="o2", s="vss", b="vss", w=0.15, l=L_MIN, note="matches MNQ")
    return sheet


# ---------------------------------------------------------------------------
# cnt_ls
# ---------------------------------------------------------------------------

def level_shifter(folder):
    sheet = Sheet("cnt_ls", "counter clock drivers from the ring tap", GENERATOR, folder)
    sheet.ports_column([("in", "in"), ("out", "out"), ("out", "outb"), ("inout", "vring"),
                        ("inout", "vdd"), ("inout", "vss")])

    sheet.text(-400, -760, "clock drivers on vdd, out follows in and outb is its complement")
    sheet.text(-400, -730, "The tap of mgro_core arrives at vdd level, since the shift from vring is done in the core")
    sheet.text(-400, -700, "ahead of the tap wire. vring has no device here and stays only to keep the port list.")
    sheet.mos("p", "MPI", -400, -550, d="inb", g="in", s="vdd", b="vdd", w=1.0, l=L_MIN,
              note="half the output stage, FO2")
    sheet.mos("n", "MNI", -400, -400, d="inb", g="in", s="vss", b="vss", w=0.5, l=L_MIN, note="equal rise and fall")
    sheet.mos("p", "MPO", 0, -550, d="out", g="inb", s="vdd", b="vdd", w=2.0, l=L_MIN,
              note="rising edge is the count edge, 10 fF wire and one clock pin")
    sheet.mos("n", "MNO", 0, -400, d="out", g="inb", s="vss", b="vss", w=1.0, l=L_MIN, note="equal rise and fall")
    sheet.mos("p", "MPOB", 400, -550, d="outb", g="in", s="vdd", b="vdd", w=2.0, l=L_MIN,
              note="rising edge clocks the half bit, same load as out")
    sheet.mos("n", "MNOB", 400, -400, d="outb", g="in", s="vss", b="vss", w=1.0, l=L_MIN, note="equal rise and fall")
    return sheet


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

# in build order: the core places the stage symbol
CELLS = {"mgro_stage": stage, "mgro_core": core, "sa_latch": latch, "cnt_ls": level_shifter}


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = os.path.abspath(argv[1])
    wanted = argv[2:] or list(CELLS)
    unknown = [cell for cell in wanted if cell not in CELLS]
    if unknown:
        print(f"ring.py: no cell {', '.join(unknown)}; cells are {', '.join(CELLS)}", file=sys.stderr)
        return 2
    for cell in [cell for cell in CELLS if cell in wanted]:
        sheet = CELLS[cell](folder)
        sheet.write(folder)
        pins = make_symbol(folder, cell)
        if pins != sheet.ports:
            print(f"ring.py: {cell}.sym pins {' '.join(pins)} differ from {' '.join(sheet.ports)}",
                  file=sys.stderr)
            return 1
        print(cell)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
