# ---------------------------------------------------------------------------
# regulator.py    ring-supply regulator amplifier and setpoint string
# ---------------------------------------------------------------------------
"""Device lists of the regulator cells, drawn into xschem schematics by draw.py.

usage: python3 schematics/regulator.py FOLDER [CELL ...]
Writes CELL.sch and CELL.sym into FOLDER and prints the cells written.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet, make_symbol  # noqa: E402

GENERATOR = "schematics/regulator.py"
L_MIN = 0.13


# ---------------------------------------------------------------------------
# reg_ota
# ---------------------------------------------------------------------------

def amplifier(folder):
    sheet = Sheet("reg_ota", "error amplifier of the ring-supply regulator", GENERATOR, folder)
    sheet.ports_column([("in", "inp"), ("in", "inn"), ("out", "out"), ("in", "nbias"), ("in", "pdb"),
                        ("inout", "vdd"), ("inout", "vss")])

    sheet.text(-400, -760, "bias branch")
    sheet.mos("n", "MB1", -400, -100, d="b1", g="nbias", s="vss", b="vss", w=2, l=1,
              note="unit mirror of nbias, 10 uA")
    sheet.mos("n", "MBS", -400, -250, d="pbias", g="pdb", s="b1", b="vss", w=1, l=L_MIN,
              note="opens the bias branch in power-down")
    sheet.mos("p", "MB2", -400, -450, d="pbias", g="pbias", s="vdd", b="vdd", w=8, l=1, ng=2,
              note="low overdrive, so the tail keeps headroom at 1.08 V")
    sheet.mos("p", "MBU", -400, -600, d="pbias", g="pdb", s="vdd", b="vdd", w=0.5, l=L_MIN,
              note="turns the tail off in power-down")

    sheet.text(500, -760, "tail and input pair")
    sheet.text(500, -730, "The pair has its body at the tail for a low source voltage at the 0.40 V common mode,")
    sheet.text(500, -700, "so MT keeps 0.15 V at 1.08 V and -20 C.")
    sheet.mos("p", "MT", 700, -580, d="tail", g="pbias", s="vdd", b="vdd", w=64, l=1, ng=16,
              note="eight times MB2, 80 uA for the slew of the pass gate")
    sheet.mos("p", "M1", 500, -400, d="d1", g="inp", s="tail", b="tail", w=32, l=0.5, ng=8,
              note="body at the tail, wide for low thermal noise")
    sheet.mos("p", "M2", 1400, -400, d="d2", g="inn", s="tail", b="tail", w=32, l=0.5, ng=8,
              note="matches M1")

    sheet.text(500, -250, "loads and output mirrors, L of 1 um for output resistance")
    sheet.mos("n", "MN1", 500, -100, d="d1", g="d1", s="vss", b="vss", w=8, l=1, ng=4,
              note="unity mirror at 40 uA")
    sheet.mos("n", "MN3", 500, 50, d="out", g="d1", s="vss", b="vss", w=8, l=1, ng=4, note="matches MN1")
    sheet.mos("n", "MN2", 1400, -100, d="d2", g="d2", s="vss", b="vss", w=8, l=1, ng=4,
              note="unity mirror at 40 uA")
    sheet.mos("n", "MN4", 1400, 50, d="d4", g="d2", s="vss", b="vss", w=8, l=1, ng=4, note="matches MN2")
    sheet.mos("p", "MP3", 2300, -580, d="d4", g="d4", s="vdd", b="vdd", w=16, l=1, ng=4,
              note="unity mirror")
    sheet.mos("p", "MP4", 2300, -400, d="out", g="d4", s="vdd", b="vdd", w=16, l=1, ng=4,
              note="output up to vdd - 0.15 V")
    sheet.wire_load("CW1", 2300, -200, "out", "vss", "5f", note="route to the pass gate")
    return sheet


# ---------------------------------------------------------------------------
# reg_string
# ---------------------------------------------------------------------------

# setpoint range (V) and string resistance (Ohm)
REFERENCE    = 0.40
SUPPLY_FIRST = 0.62
SUPPLY_LAST  = 0.93
STRING_OHMS  = 5e3

# rsil of 2 um width, R = HEAD_OHMS + SHEET_OHMS * l (um), and the on resistance of MF
WIDTH      = 2
SHEET_OHMS = 7.0 / (WIDTH + 0.01)
HEAD_OHMS  = 9.0 / WIDTH
FOOT_OHMS  = 38.0

# tap tree switch width (um) and feed-forward capacitor side (um)
SWITCH_WIDTH = 4
FEED_SIDE    = 25

TOP_PIECES    = 3
BOTTOM_PIECES = 4


def log_delay(supply):
    """Stage delay model, V / (V - 0.42 V)^1.3, as a logarithm."""
    return math.log(supply) - 1.3 * math.log(supply - 0.42)


def supply_for(target):
    low, high = 0.45, 1.2
    for _ in range(100):
        middle = (low + high) / 2
        if log_delay(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def string_lengths():
    """Top piece, 63 segment and bottom piece lengths (um) for equal steps of log delay."""
    first, last = log_delay(SUPPLY_FIRST), log_delay(SUPPLY_LAST)
    supplies = [supply_for(first - code * (first - last) / 63) for code in range(64)]
    below = [STRING_OHMS * REFERENCE / supply for supply in supplies]
    top = STRING_OHMS - below[0]
    segments = [below[code] - below[code + 1] for code in range(63)]
    bottom = below[63] - FOOT_OHMS

    def length(ohms, pieces=1):
        return round((ohms / pieces - HEAD_OHMS) / SHEET_OHMS, 3)

    return length(top, TOP_PIECES), [length(ohms) for ohms in segments], length(bottom, BOTTOM_PIECES)


def rsil(sheet, name, x, y, p, m, w, l, body="vss"):
    sheet.lines.append(f"C {{sg13g2_pr/rsil.sym}} {x} {y} 0 0 {{name={name}\nw={w:g}u\n"
                       f"l={l:g}u\nmodel=rsil\nbody={body}\nspiceprefix=X\nb=0\nm=1\n}}")
    sheet._label(x, y - 30, p, flip=True)
    sheet._label(x, y + 30, m, flip=True)


def setpoint_string(folder):
    sheet = Sheet("reg_string", "graded setpoint string and 64-way tap tree", GENERATOR, folder)
    ports = [("inout", "top"), ("out", "tap")] + [("in", f"vcode{bit}") for bit in range(5, -1, -1)]
    ports += [("in", "pdb"), ("inout", "vdd"), ("inout", "vss")]
    sheet.ports_column(ports)
    top_length, segment_lengths, bottom_length = string_lengths()

    sheet.text(-400, -760, "string, rsil 2 um wide, top and foot pieces are equal units")
    sheet.text(-400, -730, "Each segment sets one code step. The steps are graded for equal steps of estimated")
    sheet.text(-400, -700, "log stage delay from 0.62 V (code 0) to 0.93 V (code 63).")
    chain = ["top"] + [f"top{index}" for index in range(1, TOP_PIECES)] + ["t0"]
    y = -300
    for index in range(TOP_PIECES):
        rsil(sheet, f"RT{index}", 0, y, p=chain[index], m=chain[index + 1], w=WIDTH, l=top_length)
        y += 100
    for code in range(63):
        rsil(sheet, f"RS{code}", 0, y, p=f"t{code}", m=f"t{code + 1}", w=WIDTH, l=segment_lengths[code])
        y += 100
    chain = ["t63"] + [f"bottom{index}" for index in range(1, BOTTOM_PIECES)] + ["foot"]
    for index in range(BOTTOM_PIECES):
        rsil(sheet, f"RB{index}", 0, y, p=chain[index], m=chain[index + 1], w=WIDTH, l=bottom_length)
        y += 100
    sheet.mos("n", "MF", -20, y + 30, d="foot", g="pdb", s="vss", b="vss", w=20, l=L_MIN,
              note="about 38 Ohm, no string current in power-down")
    sheet.wire_load("CW1", -400, -500, "top", "vss", "10f", note="route from vring")

    sheet.text(-800, 200, "code complements, minimum inverters on static bits")
    for bit in range(6):
        y = 300 + 200 * bit
        sheet.mos("p", f"MIP{bit}", -700, y, d=f"vcodeb{bit}", g=f"vcode{bit}", s="vdd", b="vdd", w=1, l=L_MIN)
        sheet.mos("n", f"MIN{bit}", -700, y + 100, d=f"vcodeb{bit}", g=f"vcode{bit}", s="vss", b="vss", w=0.5,
                  l=L_MIN)

    # level k is switched by vcode(k - 1), children 2j and 2j + 1 join in node j
    sheet.text(400, -450, "tap tree of transmission gates, no DC current")
    sheet.text(400, -420, "The selected path sits at vref = 0.40 V, where the NMOS carries the conduction and")
    sheet.text(400, -390, "the PMOS of equal width evens it over corners.")
    for level in range(1, 7):
        bit = level - 1
        x = 400 + 400 * bit
        for node in range(64 >> level):
            out = "tap" if level == 6 else f"sel{level}_{node}"
            for side in (0, 1):
                child = 2 * node + side
                source = f"t{child}" if level == 1 else f"sel{level - 1}_{child}"
                on, off = (f"vcode{bit}", f"vcodeb{bit}") if side else (f"vcodeb{bit}", f"vcode{bit}")
                y = round((child * (1 << bit) + (1 << bit) / 2) * 100)
                sheet.mos("n", f"MN{level}_{child}", x, y, d=out, g=on, s=source, b="vss", w=SWITCH_WIDTH,
                          l=L_MIN)
                sheet.mos("p", f"MP{level}_{child}", x + 180, y, d=out, g=off, s=source, b="vdd", w=SWITCH_WIDTH,
                          l=L_MIN)
    sheet.cmim("CFF", 3000, 3200, "tap", "top", w=FEED_SIDE, l=FEED_SIDE,
               note="1 pF carries the loop signal past the tree above about 20 MHz")
    sheet.text(3040, 3220, "A larger capacitor charges through the tree (some 20 kOhm at slow_cold) and holds")
    sheet.text(3040, 3250, "the tap ahead of the string while vring ramps, which slows the wake-up.")
    sheet.wire_load("CW2", 3000, 3400, "tap", "vss", "10f", note="route to the amplifier")
    return sheet


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

CELLS = {"reg_ota": amplifier, "reg_string": setpoint_string}


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = os.path.abspath(argv[1])
    wanted = argv[2:] or list(CELLS)
    unknown = [cell for cell in wanted if cell not in CELLS]
    if unknown:
        print(f"regulator.py: no cell {', '.join(unknown)}; cells are {', '.join(CELLS)}", file=sys.stderr)
        return 2
    for cell in [cell for cell in CELLS if cell in wanted]:
        sheet = CELLS[cell](folder)
        sheet.write(folder)
        pins = make_symbol(folder, cell)
        if pins != sheet.ports:
            print(f"regulator.py: {cell}.sym pins {' '.join(pins)} differ from {' '.join(sheet.ports)}",
                  file=sys.stderr)
            return 1
        print(cell)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
