#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ring_mismatch.py    per-stage delays of mgro_core, one mismatch sample
# ---------------------------------------------------------------------------
"""Runs benches/ring_period.sp once on the netlist that signoff gives for mgro_core.

usage: python3 benches/ring_mismatch.py [--vring VOLTS]   (under signoff, or with the same variables)
"""

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import core_phase  # noqa: E402
from core_phase import BenchError  # noqa: E402

STAGES = 9
PHASES = 2 * STAGES

# Each sample runs at the supply that gives a 50 ps phase on the core without
# mismatch (the phase bench's search), and slow_cold at its top code, so that
# one run is enough. The delays are not recalibrated for each sample.
VRING = {"tt": 0.7758, "slow_cold": 0.93, "fast_hot": 0.6652}

# A 20 ps step in place of the deck's 10 ps halves the run and moves each
# phase width by at most 0.3 ps (tt, against a 5 ps step), which is small
# against the mismatch; the phase bench keeps 10 ps.
STEP = "20p"
TRAN = re.compile(r"^tran[ \t]+10p[ \t]+(\S+)[ \t]*$", re.MULTILINE)
TIME = re.compile(r"Total analysis time \(seconds\) = \S+")


def coarser(template, step=STEP):
    """The deck with the time step of its one transient set to STEP."""
    found = TRAN.findall(template)
    if len(found) != 1:
        raise BenchError(f"the deck has {len(found)} transients with a 10 ps step, not one")
    return TRAN.sub(lambda match: f"tran {step} {match.group(1)}", template)


def phase_widths(figures):
    """The 18 phase widths (ps) of the deck, phase1 to phase18."""
    widths = []
    for number in range(1, PHASES + 1):
        name = f"phase{number}"
        if name not in figures:
            raise BenchError(f"the run printed no {name}")
        widths.append(figures[name])
    return widths


def stage_delays(widths, period_ps):
    """Delay (ps) of each stage k, the mean of the two phase widths that end at node nk.

    Phase m ends at the crossing of node m mod 9, so stage k owns phases k and
    k + 9 (stage 0: phases 9 and 18).
    """
    if len(widths) != PHASES:
        raise BenchError(f"{len(widths)} phase widths, not {PHASES}")
    if min(widths) <= 0.0:
        raise BenchError("a phase width is not positive, so the crossings are out of order")
    if abs(sum(widths) / period_ps - 1.0) > 0.05:
        raise BenchError(f"the phase widths add up to {sum(widths):.1f} ps against a period of {period_ps:.1f} ps")
    return [(widths[(k - 1) % PHASES] + widths[(k + STAGES - 1) % PHASES]) / 2.0 for k in range(STAGES)]


def report(vring, figures):
    """The bench's figures as 'name = number' lines."""
    widths = phase_widths(figures)
    delays = stage_delays(widths, figures["period_ps"])
    lines = [f"vring = {vring:.4f}", f"period_ps = {figures['period_ps']:.3f}",
             f"phase_ps = {figures['stage_ps']:.3f}", f"ring_ua = {figures['ring_ua']:.2f}"]
    lines += [f"stage{k}_ps = {delay:.3f}" for k, delay in enumerate(delays)]
    lines += [f"stage_spread_ps = {max(delays) - min(delays):.3f}"]
    lines += [f"phase{number}_ps = {width:.3f}" for number, width in enumerate(widths, 1)]
    lines += [f"phase_spread_ps = {max(widths) - min(widths):.3f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vring", type=float, help="ring supply (V), default by corner")
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"ring_mismatch: {error.args[0]} is not set", file=sys.stderr)
        return 1
    vring = args.vring if args.vring is not None else VRING.get(corner)
    if vring is None:
        print(f"ring_mismatch: no ring supply for corner {corner}", file=sys.stderr)
        return 1
    includes = core_phase.ring_includes()
    for path in includes + [netlist]:
        if not os.path.isfile(path):
            print(f"ring_mismatch: {path} does not exist", file=sys.stderr)
            return 1

    try:
        with open(os.path.join(HERE, "ring_period.sp"), encoding="utf-8") as handle:
            template = coarser(handle.read())
        figures = core_phase.simulate(folder, "mismatch", template, header, netlist, includes, vring)
        lines = report(vring, figures)
    except (OSError, BenchError) as error:
        print(f"ring_mismatch: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "mismatch.log"), encoding="utf-8", errors="replace") as handle:
        lines += [f"mismatch: {match.group(0)}" for match in TIME.finditer(handle.read())]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
