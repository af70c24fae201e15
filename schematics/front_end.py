# ---------------------------------------------------------------------------
# front_end.py    bias, common-gate front end and discriminator
# ---------------------------------------------------------------------------
"""Device lists of the front-end cells, drawn into xschem schematics by draw.py.

usage: python3 schematics/front_end.py FOLDER [CELL ...]
Writes CELL.sch and CELL.sym into FOLDER and prints the cells written.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet, make_symbol  # noqa: E402

GENERATOR = "schematics/front_end.py"
L_MIN = 0.13

# mirror unit of nbias, 10 uA (um)
UNIT = (2, 1)

# fe load unit and header finger, shared with the baseline replica of disc (um)
LOAD_UNIT     = (2, 11.3)
HEADER_FINGER = (1.5, 0.3)
REPLICA_RATIO = 42

# vg replica units of 6.25 uA
GATE_UNITS = 1

# wake boost: extra replicas at 15 times the current, fingers of its reference, and the timer's
# cmim side (um)
BOOST            = 15
BOOST_REFERENCES = 24
BOOST_TIMER      = 18.4


# ---------------------------------------------------------------------------
# Wake timer
# ---------------------------------------------------------------------------

def timer_bias(sheet, x, y):
    """PMOS diode at 10 uA from nbias, for the wake timers of one cell."""
    sheet.text(x, y - 160, "timer bias, its own diode so that the timer edges stay off nbias and pbias")
    sheet.mos("n", "Mtimerreference", x, y, d="timerdrain", g="nbias", s="vss", b="vss", w=UNIT[0], l=UNIT[1],
              note="a whole unit, since a narrow one loses 20 % at slow_cold")
    sheet.mos("n", "Mtimerpd", x + 250, y, d="ptimer", g="pdb", s="timerdrain", b="vss", w=2, l=L_MIN,
              note="stacks the leakage of Mtimerreference in power-down")
    sheet.mos("p", "Mtimerdiode", x + 500, y, d="ptimer", g="ptimer", s="vdd", b="vdd", w=8, l=1, ng=8)
    sheet.mos("p", "Mtimeroff", x + 900, y, d="ptimer", g="pdb", s="vdd", b="vdd", w=0.5, l=L_MIN,
              note="off in power-down")


def wake_timer(sheet, x, y, out, capacitor_side, note, prefix, start="pd"):
    """Ramp at a bias current from the fall of start into a Schmitt trigger; out stays high until the
    ramp passes it.

    Returns the inverted output, which is low while out is high.
    """
    feed, ramp, buffer = f"{prefix}feed", prefix, f"{prefix}buf"
    schmitt, upper, lower = f"{prefix}schmitt", f"{prefix}schmittp", f"{prefix}schmittn"
    sheet.text(x, y - 160, note)
    sheet.mos("p", f"M{prefix}source", x, y, d=feed, g="ptimer", s="vdd", b="vdd", w=2, l=1, ng=2,
              note="2.5 uA, so the delay follows C over the bias rather than RC")
    sheet.mos("p", f"M{prefix}feed", x + 400, y, d=ramp, g=start, s=feed, b="vdd", w=0.5, l=L_MIN,
              note=f"off while {start} is high")
    sheet.cmim(f"C{prefix}", x + 800, y, ramp, "vss", w=capacitor_side, l=capacitor_side)
    sheet.mos("n", f"M{prefix}reset", x + 1200, y, d=ramp, g=start, s="vss", b="vss", w=0.5, l=L_MIN,
              note=f"empties C{prefix} while {start} is high")

    sheet.mos("p", f"M{prefix}schmittp1", x, y + 200, d=upper, g=ramp, s="vdd", b="vdd", w=1, l=L_MIN)
    sheet.mos("p", f"M{prefix}schmittp2", x, y + 350, d=schmitt, g=ramp, s=upper, b="vdd", w=1, l=L_MIN)
    sheet.mos("n", f"M{prefix}schmittn2", x, y + 500, d=schmitt, g=ramp, s=lower, b="vss", w=0.5, l=L_MIN)
    sheet.mos("n", f"M{prefix}schmittn1", x, y + 650, d=lower, g=ramp, s="vss", b="vss", w=0.5, l=L_MIN)
    sheet.mos("n", f"M{prefix}schmittfn", x + 500, y + 575, d="vdd", g=schmitt, s=lower, b="vss", w=0.5,
              l=L_MIN, note="hysteresis, so the slow ramp gives one edge")
    sheet.mos("p", f"M{prefix}schmittfp", x + 500, y + 275, d="vss", g=schmitt, s=upper, b="vdd", w=0.5,
              l=L_MIN)

    # The Schmitt output sags for tens of ns before it snaps at slow_cold, so two inverters
    # square it before it reaches any switch.
    sheet.mos("p", f"M{prefix}buf1p", x + 1000, y + 350, d=buffer, g=schmitt, s="vdd", b="vdd", w=1, l=L_MIN)
    sheet.mos("n", f"M{prefix}buf1n", x + 1000, y + 500, d=buffer, g=schmitt, s="vss", b="vss", w=0.5, l=L_MIN)
    sheet.mos("p", f"M{prefix}buf2p", x + 1400, y + 350, d=out, g=buffer, s="vdd", b="vdd", w=2, l=L_MIN)
    sheet.mos("n", f"M{prefix}buf2n", x + 1400, y + 500, d=out, g=buffer, s="vss", b="vss", w=1, l=L_MIN)
    return buffer


# ---------------------------------------------------------------------------
# bias
# ---------------------------------------------------------------------------

def bias(folder):
    sheet = Sheet("bias", "bias mirror diode with power-down", GENERATOR, folder)
    sheet.ports_column([("inout", "ibias"), ("out", "nbias"), ("in", "pd"), ("in", "pdb"),
                        ("inout", "vdd"), ("inout", "vss")])

    sheet.text(-400, -760, "mirror reference")
    sheet.mos("n", "Mdiode", -400, -600, d="nbias", g="nbias", s="vss", b="vss", w=UNIT[0], l=UNIT[1],
              note="unit diode of every mirror, 10 uA")

    sheet.text(-400, -400, "power-down")
    sheet.mos("n", "Mswitchn", -400, -250, d="ibias", g="pdb", s="nbias", b="vss", w=2, l=L_MIN,
              note="drop under 5 mV at 10 uA")
    sheet.mos("p", "Mswitchp", 300, -250, d="nbias", g="pd", s="ibias", b="vdd", w=2, l=L_MIN,
              note="keeps the switch on at slow_cold")
    sheet.mos("n", "Mpulldown", 1000, -250, d="nbias", g="pd", s="vss", b="vss", w=1, l=L_MIN,
              note="holds every mirror off")

    # start-up kick
    # 10 uA alone takes 80 ns to charge the 2 pF of mirror gates on nbias after power-down. A
    # mirror unit watches nbias against a weak pull-up and keeps the kick on until the unit
    # carries about a tenth of its current, some 60 mV short of the final nbias, so the kick
    # can never push nbias past its value.
    sheet.text(-400, 0, "start-up kick, off once nbias nears its value")
    sheet.mos("p", "Mkick", -400, 150, d="nbias", g="kickgate", s="vdd", b="vdd", w=2, l=1,
              note="charges the 2 pF of nbias in about 10 ns")
    sheet.mos("n", "Mwatch", 300, 150, d="starved", g="nbias", s="vss", b="vss", w=UNIT[0], l=UNIT[1],
              note="one mirror unit")
    sheet.mos("p", "Mwatchload", 300, 0, d="starved", g="pd", s="vdd", b="vdd", w=0.3, l=4,
              note="about 1 uA, a tenth of the unit")
    sheet.mos("n", "Mwatchreset", 700, 150, d="starved", g="pd", s="vss", b="vss", w=0.15, l=L_MIN,
              note="kick off in power-down")
    sheet.mos("p", "Mkickinvp", 1100, 0, d="kickgate", g="starved", s="vdd", b="vdd", w=0.5, l=L_MIN)
    sheet.mos("n", "Mkickinvn", 1100, 150, d="kickgate", g="starved", s="vss", b="vss", w=0.5, l=L_MIN)
    return sheet


# ---------------------------------------------------------------------------
# fe
# ---------------------------------------------------------------------------

def front_end(folder):
    sheet = Sheet("fe", "common-gate SiPM current buffer", GENERATOR, folder)
    sheet.ports_column([("in", "in"), ("out", "out"), ("out", "vg"), ("out", "ntail"), ("in", "nbias"),
                        ("in", "pd"), ("in", "pdb"), ("inout", "vdd"), ("inout", "vss")])

    sheet.text(-400, -760, "load, two 1.5 kOhm units in parallel, 750 Ohm in all")
    sheet.mos("p", "Mheader", -400, -600, d="supply", g="pd", s="vdd", b="vdd",
              w=REPLICA_RATIO * HEADER_FINGER[0], l=HEADER_FINGER[1], ng=REPLICA_RATIO,
              note="42 fingers of the disc replica header, open in power-down")
    sheet.rppd("Rload1", 600, -600, p="supply", m="out", w=LOAD_UNIT[0], l=LOAD_UNIT[1],
               note="the disc replica uses 21 in series")
    sheet.rppd("Rload2", 1200, -600, p="supply", m="out", w=LOAD_UNIT[0], l=LOAD_UNIT[1],
               note="second unit in parallel")
    sheet.wire_load("Cwire", 1700, -600, "out", "vss", "50f", note="route to the discriminator")

    sheet.text(-400, -450, "common gate with cascode")
    sheet.mos("n", "Mcascode", -400, -350, d="out", g="vc", s="drain", b="vss", w=80, l=L_MIN, ng=8,
              note="keeps ro of Mgate from raising the input resistance")
    sheet.mos("n", "Mgate", -400, -200, d="drain", g="vg", s="in", b="vss", w=800, l=L_MIN, ng=40,
              note="near weak inversion at 0.4 mA for gm + gmb of 10 mS")
    sheet.mos("n", "Mtail", -400, -50, d="in", g="ntail", s="vss", b="vss",
              w=REPLICA_RATIO * UNIT[0], l=UNIT[1], ng=REPLICA_RATIO,
              note="42 units, the input at 0.26 V loses 5 % to channel-length modulation")

    sheet.text(-400, 100, "gate bias")
    sheet.rppd("Rfilter", -400, 200, p="nbias", m="ntail", w=0.5, l=388,
               note="1.6 MHz pole with Cfilter on the mirror noise, shared with the disc replica tail")
    sheet.cmim("Cfilter", 300, 200, "ntail", "vss", w=18.3, l=18.3,
               note="0.5 pF, small so that nbias slews fast while Rfilter is bypassed")
    sheet.mos("n", "Mreference", 700, 200, d="pbias", g="nbias", s="vss", b="vss", w=0.5, l=UNIT[1],
              note="2.5 uA, a quarter unit ahead of Rfilter for a fast wake")
    sheet.mos("p", "Mpdiode", 1600, 200, d="pbias", g="pbias", s="vdd", b="vdd", w=2, l=1, ng=2,
              note="1 um fingers in every PMOS mirror")

    # One unit. Two units settle vg twice as fast after the boost but double the jitter estimate,
    # and four close a loop at 16 MHz, through the comparator's kick on nbias, pbias and vg, that
    # rings at fast_hot.
    sheet.mos("p", "Mpgate", -400, 350, d="vg", g="pbias", s="vdd", b="vdd", w=GATE_UNITS * 5, l=1,
              ng=GATE_UNITS * 5, note="6.25 uA into the vg replica")
    sheet.mos("n", "Mgatecopy", 300, 350, d="vg", g="vg", s="sourcecopy", b="vss", w=GATE_UNITS * 12.5,
              l=L_MIN, ng=GATE_UNITS, note="Mgate at the same current density")
    for index in range(GATE_UNITS):
        sheet.rppd(f"Rsource{index + 1}", 1000 + 100 * index, 350, p="sourcecopy", m="vss", w=0.5, l=80.9,
                   note="42 kOhm, 0.26 V on the input keeps Mtail saturated" if index == 0 else "")
    sheet.cmim("Cgate", 1800, 350, "vg", "vss", w=44.7, l=44.7, note="3 pF holds vg against the Mgate overlap")

    sheet.mos("p", "Mpcascode", -400, 500, d="vc", g="pbias", s="vdd", b="vdd", w=3, l=1, ng=3,
              note="3.75 uA into the vc replica")
    sheet.mos("n", "Mcascodecopy", 300, 500, d="vc", g="vc", s="drainscopy", b="vss", w=0.75, l=L_MIN,
              note="Mcascode at the same current density")
    sheet.rppd("Rdrain", 1000, 500, p="drainscopy", m="vss", w=0.5, l=233,
               note="120 kOhm, Mgate drain 0.2 V above its source")
    sheet.cmim("Ccascode", 1800, 500, "vc", "vss", w=25.5, l=25.5,
               note="1 pF holds vc against the Mcascode overlap")

    sheet.text(-400, 650, "power-down, static switches of minimum size")
    sheet.mos("n", "Mfilteroff", -400, 750, d="ntail", g="pd", s="vss", b="vss", w=1, l=L_MIN)
    sheet.mos("p", "Mpbiasoff", -100, 750, d="pbias", g="pdb", s="vdd", b="vdd", w=1, l=L_MIN)
    sheet.mos("n", "Mgateoff", 200, 750, d="vg", g="pd", s="vss", b="vss", w=1, l=L_MIN)
    sheet.mos("n", "Mcascodeoff", 500, 750, d="vc", g="pd", s="vss", b="vss", w=1, l=L_MIN)

    # wake boost
    # Each boost replica runs at BOOST times the current of its own replica with the same
    # current density, so vg and vc keep their value when it is switched out.
    timer_bias(sheet, -400, 950)
    wake_timer(sheet, -400, 1250, "boost", BOOST_TIMER, "boost timer, about 175 ns at tt after pd release",
               prefix="timer")

    sheet.text(-400, 1900, "wake boost: filter bypass and replicas at 16 times the current")
    sheet.mos("n", "Mfilterbypass", -400, 2000, d="nbias", g="boost", s="ntail", b="vss", w=2, l=L_MIN,
              note="shorts Rfilter, 20 kOhm at slow_cold")
    sheet.mos("n", "Mfilterdummy", 0, 2000, d="ntail", g="boostb", s="ntail", b="vss", w=0.9, l=L_MIN,
              note="takes back the charge of Mfilterbypass on ntail at the boost end, within 0.2 mV "
              "over the corners; nbias needs none, since its diode clears it in 20 ns")
    sheet.mos("n", "Mboostnandn1", 1600, 2350, d="boostrunb", g="boost", s="boostnand", b="vss", w=0.5, l=L_MIN)
    sheet.mos("n", "Mboostnandn2", 1600, 2500, d="boostnand", g="pdb", s="vss", b="vss", w=0.5, l=L_MIN)
    sheet.mos("p", "Mboostnandp1", 1600, 2200, d="boostrunb", g="boost", s="vdd", b="vdd", w=0.5, l=L_MIN)
    sheet.mos("p", "Mboostnandp2", 2000, 2200, d="boostrunb", g="pdb", s="vdd", b="vdd", w=0.5, l=L_MIN)
    sheet.mos("n", "Mboostrunn", 2400, 2350, d="boostrun", g="boostrunb", s="vss", b="vss", w=0.5, l=L_MIN)
    sheet.mos("p", "Mboostrunp", 2400, 2200, d="boostrun", g="boostrunb", s="vdd", b="vdd", w=1, l=L_MIN,
              note="boost and not pd, two gates after boost")

    # Each boost replica is complete on its own node and joins vg or vc through a link, so
    # opening the link at the boost end leaves both sides balanced. The boost mirrors take their
    # gate from a diode of their own, since a link to pbias would not conduct near 0.5 V at
    # slow_cold. They turn off two gate delays after boost falls, once both links have opened.
    sheet.mos("n", "Mreferenceboost", -400, 2200, d="pboost", g="boostreference", s="vss", b="vss",
              w=BOOST_REFERENCES * 0.5, l=UNIT[1], ng=BOOST_REFERENCES,
              note="24 copies of Mreference as fingers, 60 uA, so pboost falls within 15 ns; no switch in "
              "its drain, whose drop would set pboost 1 mV off pbias")

    # Opening the drain of Mreferenceboost would drive it into triode, and its channel charge
    # would pull nbias down by 10 mV just as the bypass opens. Its gate is parted from nbias
    # instead and then grounded, so that charge goes to vss.
    sheet.mos("n", "Mreferencelink", -400, 2050, d="nbias", g="boostrun", s="boostreference", b="vss",
              w=0.5, l=L_MIN, note="0.2 mV of charge on nbias as it opens")
    sheet.mos("n", "Mreferenceoff", 0, 2050, d="boostreference", g="boostdone", s="vss", b="vss",
              w=0.5, l=L_MIN, note="boost reference off after the boost and in power-down, once "
              "Mreferencelink has opened")
    sheet.mos("n", "Mboostdonen", 2800, 2350, d="boostdone", g="boostrun", s="vss", b="vss", w=0.5, l=L_MIN)
    sheet.mos("p", "Mboostdonep", 2800, 2200, d="boostdone", g="boostrun", s="vdd", b="vdd", w=1, l=L_MIN)
    sheet.mos("p", "Mpdiodeboost", 400, 2200, d="pboost", g="pboost", s="boostsupply", b="vdd",
              w=2 * BOOST_REFERENCES, l=1, ng=2 * BOOST_REFERENCES,
              note="24 times Mpdiode, the current density of every PMOS mirror")
    sheet.mos("p", "Mpboostoff", 800, 2200, d="pboost", g="boostrun", s="boostsupply", b="vdd", w=1, l=L_MIN,
              note="boost mirrors off once both links have opened")

    # 120 um of boost PMOS mirrors and the boost reference leak 0.2 uA at fast_hot in power-down,
    # so they sit behind a header of their own. The diode shares it, so the drop leaves the ratio,
    # and only the lower drain voltage of the mirrors sets vg a little low.
    sheet.mos("p", "Mboostheader", 800, 1950, d="boostsupply", g="pd", s="vdd", b="vdd",
              w=63 * HEADER_FINGER[0], l=HEADER_FINGER[1], ng=63,
              note="63 fingers of the fe header for the 220 uA of the boost, a drop of 5 mV that "
              "lowers vg by under 1 mV, open in power-down")
    sheet.mos("n", "Mboostinvn", 1200, 2350, d="boostb", g="boost", s="vss", b="vss", w=0.5, l=L_MIN)
    sheet.mos("p", "Mboostinvp", 1200, 2200, d="boostb", g="boost", s="vdd", b="vdd", w=1, l=L_MIN)

    sheet.mos("p", "Mpgateboost", -400, 2500, d="gateboost", g="pboost", s="boostsupply", b="vdd",
              w=BOOST * 5, l=1, ng=BOOST * 5, note="15 units of Mpgate")
    sheet.mos("n", "Mgateboost", 300, 2500, d="gateboost", g="gateboost", s="gateboostsource", b="vss",
              w=BOOST * 12.5, l=L_MIN, ng=BOOST, note="15 units of Mgatecopy")
    for index in range(BOOST):
        sheet.rppd(f"Rsourceboost{index + 1}", 700 + 100 * index, 2500, p="gateboostsource", m="vss",
                   w=0.5, l=80.9, note="15 units of Rsource in parallel" if index == 0 else "")
    sheet.mos("n", "Mgatelinkn", 1500, 2500, d="vg", g="boost", s="gateboost", b="vss", w=4, l=L_MIN,
              note="carries the charge of vg up to 0.4 V")
    sheet.mos("p", "Mgatelinkp", 1900, 2500, d="gateboost", g="boostb", s="vg", b="vdd", w=8, l=L_MIN, ng=2,
              note="carries it from 0.5 V")

    sheet.mos("p", "Mpcascodeboost", -400, 2800, d="cascodeboost", g="pboost", s="boostsupply",
              b="vdd", w=BOOST * 3, l=1, ng=BOOST * 3, note="Mpcascode times 15")
    sheet.mos("n", "Mcascodeboost", 300, 2800, d="cascodeboost", g="cascodeboost", s="cascodeboostsource",
              b="vss", w=BOOST * 0.75, l=L_MIN, ng=BOOST, note="Mcascodecopy times 15")
    for index in range(BOOST):
        sheet.rppd(f"Rdrainboost{index + 1}", 700 + 100 * index, 2800, p="cascodeboostsource", m="vss",
                   w=0.5, l=233, note="15 copies of Rdrain in parallel" if index == 0 else "")
    sheet.mos("n", "Mcascodelinkn", 1500, 2800, d="vc", g="boost", s="cascodeboost", b="vss", w=2, l=L_MIN)
    sheet.mos("p", "Mcascodelinkp", 1900, 2800, d="cascodeboost", g="boostb", s="vc", b="vdd", w=4, l=L_MIN)
    return sheet


# ---------------------------------------------------------------------------
# disc
# ---------------------------------------------------------------------------

REPLICA_UNITS  = 21
STEP           = (2, 1.83)
THRESHOLD_BITS = 5

# first and second stage: width, length (um), fingers
PAIR        = (40, 0.5, 8)
LOAD        = (48, 0.3, 8)
STAGE2      = (24, 0.3, 4)
TAIL1_UNITS = 20
TAIL2_UNITS = 5

# threshold preset and baseline clamp timers from pd release, then start mask timer from the
# clamp end: cmim side (um)
PRESET_TIMER = 15.4
CLAMP_TIMER  = 19.8
MASK_TIMER   = 11.6


def discriminator(folder):
    sheet = Sheet("disc", "SiPM discriminator with replica threshold", GENERATOR, folder)
    ports = [("in", "in"), ("in", "vg"), ("in", "nbias"), ("in", "ntail")]
    ports += [("in", f"thr{bit}") for bit in reversed(range(THRESHOLD_BITS))]
    ports += [("out", "hit"), ("in", "pd"), ("in", "pdb"), ("inout", "vdd"), ("inout", "vss")]
    sheet.ports_column(ports)

    # baseline replica
    sheet.text(-400, -760, "baseline replica, fe load units at 1/42 of the fe current")
    sheet.mos("p", "Mreplicaheader", -400, -600, d="replicasupply", g="pd", s="vdd", b="vdd",
              w=HEADER_FINGER[0], l=HEADER_FINGER[1], note="one finger of the fe header")
    for index in range(REPLICA_UNITS):
        top = "replicasupply" if index == 0 else f"load{index}"
        sheet.rppd(f"Rreplica{index + 1}", -400, -450 + 100 * index, p=top, m=f"load{index + 1}",
                   w=LOAD_UNIT[0], l=LOAD_UNIT[1],
                   note="fe load unit, 42 times the fe load in all" if index == 0 else "")
    sheet.rppd("Rreplicatrim", -400, -450 + 100 * REPLICA_UNITS, p=f"load{REPLICA_UNITS}", m="tap0",
               w=LOAD_UNIT[0], l=5.5, note="half a unit for the lower current of the 4 x 4 mirror")

    sheet.mos("n", "Mreplicagate", 300, -600, d="tap31", g="vg", s="replicasource", b="vss", w=13, l=L_MIN,
              note="fe Mgate / 42, narrowed for DIBL at the higher Vds of the string")
    sheet.text(300, -480, "4 x 4 mirror units on the fe tail bias, a quarter of the mismatch of one and "
               "3 % less current")
    for column in range(4):
        for row in range(4):
            drain = "replicasource" if row == 0 else f"stack{column}_{row}"
            source = "vss" if row == 3 else f"stack{column}_{row + 1}"
            sheet.mos("n", f"Mreplicatail{column}_{row}", 300 + 250 * column, -380 + 150 * row,
                      d=drain, g="ntail", s=source, b="vss", w=UNIT[0], l=UNIT[1])

    # threshold string
    sheet.text(1400, -760, "threshold string, 2.5 mV a step at 9.2 uA")
    for index in range(31):
        sheet.rppd(f"Rstep{index}", 1400, -600 + 100 * index, p=f"tap{index}", m=f"tap{index + 1}",
                   w=STEP[0], l=STEP[1], note="one step, a fifth of a photon" if index == 0 else "")

    # tap select
    sheet.text(2000, -760, "tap select, static inverters and a tree of transmission gates")
    for bit in range(THRESHOLD_BITS):
        x = 2000 + 500 * bit
        sheet.mos("n", f"Minvn{bit}", x, -450, d=f"thrb{bit}", g=f"thr{bit}", s="vss", b="vss", w=0.15,
                  l=L_MIN, note="minimum leakage" if bit == 0 else "")
        sheet.mos("p", f"Minvp{bit}", x, -600, d=f"thrb{bit}", g=f"thr{bit}", s="vdd", b="vdd", w=0.3, l=0.3,
                  note="long against leakage" if bit == 0 else "")

    sheet.text(2000, -330, "Bit k joins pairs of level k into one node. Gates of 2 um settle with Cref in 0.2 us.")
    nodes = [f"tap{index}" for index in range(32)]
    for bit in range(THRESHOLD_BITS):
        x = 2000 + 500 * bit
        merged = []
        for pair in range(len(nodes) // 2):
            low, high = nodes[2 * pair], nodes[2 * pair + 1]
            out = "ref" if len(nodes) == 2 else f"select{bit}_{pair}"
            for side, (source, on, off) in enumerate(((low, f"thrb{bit}", f"thr{bit}"),
                                                      (high, f"thr{bit}", f"thrb{bit}"))):
                y = -200 + 100 * ((2 * pair + side) << bit)
                tag = f"{bit}_{source}"
                sheet.mos("n", f"Mtgn{tag}", x, y, d=source, g=on, s=out, b="vss", w=2, l=L_MIN)
                sheet.mos("p", f"Mtgp{tag}", x + 200, y, d=out, g=off, s=source, b="vdd", w=2, l=L_MIN)
            merged.append(out)
        nodes = merged
    sheet.cmim("Cref", 4600, -200, "ref", "vss", w=36.5, l=36.5,
               note="2 pF, kickback through Mreference near 2 mV at slow_cold")

    # comparator, below the tap tree
    sheet.text(-400, 3200, "first stage")
    sheet.mos("n", "Minput", -400, 3500, d="mirror", g="in", s="tail", b="vss", w=PAIR[0], l=PAIR[1],
              ng=PAIR[2], note="20 um2 of WL for 1.2 mV offset sigma, near weak inversion for gm")
    sheet.mos("n", "Mreference", 700, 3500, d="stage1", g="ref", s="tail", b="vss", w=PAIR[0], l=PAIR[1],
              ng=PAIR[2], note="matches Minput")
    sheet.mos("p", "Mmirror", -400, 3350, d="mirror", g="mirror", s="core", b="vdd", w=LOAD[0], l=LOAD[1],
              ng=LOAD[2], note="Vsg of 0.49 V leaves the pair saturated, 6 um fingers")
    sheet.mos("p", "Mload", 700, 3350, d="stage1", g="mirror", s="core", b="vdd", w=LOAD[0], l=LOAD[1],
              ng=LOAD[2], note="matches Mmirror")
    sheet.mos("n", "Mtail1", 150, 3650, d="tail", g="nbias", s="vss", b="vss", w=TAIL1_UNITS * UNIT[0],
              l=UNIT[1], ng=TAIL1_UNITS, note="200 uA in 20 units, gm of 2 mS per side")

    sheet.text(1400, 3200, "second stage and buffer, fast edges into the gating logic")
    sheet.mos("p", "Mstage2", 1400, 3350, d="stage2", g="stage1", s="core", b="vdd", w=STAGE2[0], l=STAGE2[1],
              ng=STAGE2[2], note="half of Mload at 50 uA, no systematic offset")
    sheet.mos("n", "Mtail2", 1400, 3650, d="stage2", g="nbias", s="vss", b="vss", w=TAIL2_UNITS * UNIT[0],
              l=UNIT[1], ng=TAIL2_UNITS, note="50 uA, five units")
    sheet.mos("n", "Mbuf1n", 2200, 3500, d="hitb", g="stage2", s="masksource", b="vss", w=1, l=L_MIN,
              note="nand with armed, two 1 um in series pull down as the 0.5 um inverter did")
    sheet.mos("n", "Mmaskn", 2200, 3650, d="masksource", g="armed", s="vss", b="vss", w=1, l=L_MIN)
    sheet.mos("p", "Mbuf1p", 2200, 3350, d="hitb", g="stage2", s="vdd", b="vdd", w=1, l=L_MIN,
              note="nand with armed")
    sheet.mos("p", "Mmaskp", 1900, 3350, d="hitb", g="armed", s="vdd", b="vdd", w=0.5, l=L_MIN,
              note="holds hit low until armed")
    sheet.mos("n", "Mbuf2n", 2500, 3500, d="hit", g="hitb", s="vss", b="vss", w=2, l=L_MIN,
              note="drives the gating logic")
    sheet.mos("p", "Mbuf2p", 2500, 3350, d="hit", g="hitb", s="vdd", b="vdd", w=4, l=0.2,
              note="L of 0.2 um for a fifth of the leakage")
    sheet.wire_load("Cwire", 3200, 3500, "hit", "vss", "30f", note="route to the gating logic")

    sheet.text(-400, 3800, "power-down")
    sheet.mos("p", "Mcoreheader", -400, 3950, d="core", g="pd", s="vdd", b="vdd", w=60, l=0.3, ng=20,
              note="every path of both stages passes it")
    sheet.mos("n", "Mstage2off", 700, 3950, d="stage2", g="pd", s="vss", b="vss", w=1, l=L_MIN,
              note="hit low, static switch of minimum size")

    # baseline clamp
    # The string top charges through the 32 kOhm replica into Cref, 85 ns a time constant, from
    # its power-down level, which alone would take 450 ns. The clamp holds tap0 at the fe output
    # while the bias wakes, so the threshold follows the real baseline and the replica only has
    # its own small error left to settle when the clamp opens. Cref would still lag 60 to 100 ns
    # behind the tap tree, so a short preset first joins it to tap2, the threshold of half a
    # photoelectron. Other codes settle through the tree after the preset. A preset to the
    # baseline itself would hold the comparator at balance, where stage2 toggles, kicks nbias
    # through Mtail2 and moves the fe output in a loop.
    timer_bias(sheet, -400, 4300)
    preset_on = wake_timer(sheet, -400, 4600, "presetting", PRESET_TIMER,
                           "threshold preset, about 130 ns at tt after pd release", prefix="preset")
    sheet.mos("p", "Mpreset", 1800, 4450, d="ref", g=preset_on, s="tap2", b="vdd", w=8, l=L_MIN, ng=4,
              note="1 kOhm at slow_cold, Cref follows the baseline past the tap tree within 2 ns")
    sheet.mos("p", "Mpresetdummy", 2200, 4450, d="ref", g="presetting", s="ref", b="vdd", w=4, l=L_MIN, ng=2,
              note="takes back the charge of Mpreset, which would halve the 5 mV margin of code 2")
    clamp_on = wake_timer(sheet, -400, 5500, "clamping", CLAMP_TIMER,
                          "baseline clamp, about 200 ns at tt after pd release", prefix="clamp")
    sheet.mos("p", "Mclamp", 1400, 5350, d="tap0", g=clamp_on, s="in", b="vdd", w=8, l=L_MIN, ng=4,
              note="1 kOhm at slow_cold, so tap0 stays within 2 mV of the fe output while the replica "
              "current is still off")
    sheet.mos("p", "Mclampdummy", 1800, 5350, d="tap0", g="clamping", s="tap0", b="vdd", w=4, l=L_MIN, ng=2,
              note="takes back the charge of Mclamp as it opens")

    # start mask
    # A hit that is still high when the timer ends would pass as a late, cut-off start. armed is
    # therefore a latch (an AOI21 with an inverter in its feedback) that sets only while stage2 is
    # low and then holds through every later hit until power-down.
    wake_timer(sheet, -400, 6400, "masked", MASK_TIMER,
               "start mask, hit held low for about 65 ns after the clamp opens", prefix="mask",
               start="clamping")
    sheet.text(1800, 6400, "arm latch, set by the mask end only while stage2 is low")
    sheet.mos("p", "Marmedp", 1800, 6550, d="armedup", g="masked", s="vdd", b="vdd", w=1, l=L_MIN)
    sheet.mos("p", "Marmedholdp", 2200, 6550, d="armed", g="armedb", s="armedup", b="vdd", w=1, l=L_MIN)
    sheet.mos("p", "Marmedhitp", 2600, 6550, d="armed", g="stage2", s="armedup", b="vdd", w=0.3, l=L_MIN,
              note="minimum load on stage2")
    sheet.mos("n", "Marmedn", 1800, 6700, d="armed", g="masked", s="vss", b="vss", w=0.5, l=L_MIN)
    sheet.mos("n", "Marmedholdn", 2200, 6700, d="armed", g="armedb", s="armedhold", b="vss", w=0.5, l=L_MIN)
    sheet.mos("n", "Marmedhitn", 2200, 6850, d="armedhold", g="stage2", s="vss", b="vss", w=0.3, l=L_MIN,
              note="minimum load on stage2")
    sheet.mos("p", "Marmedbp", 3200, 6550, d="armedb", g="armed", s="vdd", b="vdd", w=0.5, l=L_MIN)
    sheet.mos("n", "Marmedbn", 3200, 6700, d="armedb", g="armed", s="vss", b="vss", w=0.3, l=L_MIN)
    return sheet


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

CELLS = {"bias": bias, "fe": front_end, "disc": discriminator}


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = os.path.abspath(argv[1])
    wanted = argv[2:] or list(CELLS)
    unknown = [cell for cell in wanted if cell not in CELLS]
    if unknown:
        print(f"front_end.py: no cell {', '.join(unknown)}; cells are {', '.join(CELLS)}", file=sys.stderr)
        return 2
    for cell in [cell for cell in CELLS if cell in wanted]:
        sheet = CELLS[cell](folder)
        sheet.write(folder)
        pins = make_symbol(folder, cell)
        if pins != sheet.ports:
            print(f"front_end.py: {cell}.sym pins {' '.join(pins)} differ from {' '.join(sheet.ports)}",
                  file=sys.stderr)
            return 1
        print(cell)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
