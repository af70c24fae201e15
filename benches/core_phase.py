#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_phase.py    free-running phase and node wiring of mgro_core
# ---------------------------------------------------------------------------
"""Runs benches/ring_period.sp on the netlist that signoff gives for mgro_core.

slow_cold runs at the supply of the top code. tt and fast_hot search the supply
that gives a 50 ps phase, as calibration would, and report the ring there.

usage: python3 benches/core_phase.py [--vring VOLTS]   (under signoff, or with the same variables)
"""

import argparse
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
NODES = [f"n{k}" for k in range(9)]

# ring supply of each corner: slow_cold at the top code, which gives about
# 0.93 V at 1.08 V; tt and fast_hot start the search from the supply of
# their calibrated code on the schematic core
VRING = {"slow_cold": 0.93, "tt": 0.84, "fast_hot": 0.66}
SEARCHED = ("tt", "fast_hot")
TARGET_PS = 50.0
TOLERANCE = 0.01
MAX_RUNS = 5
FIRST_SLOPE = 3.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|\berror\b|\bfailed\b|fatal|"
                     r"interrupted", re.IGNORECASE)
WANTED = ("period_ps", "stage_ps", "ring_ua", "phase_spread_ps", "vring_avg")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumk])?")
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class BenchError(Exception):
    pass


def spice_number(text):
    """A SPICE value with an optional scale suffix (1.5f, 2e-15), or None if it is not one whole number."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def node_wiring(text, nodes=NODES):
    """Capacitance (F) of every capacitor on each node, coupling included, from a flat netlist."""
    totals = {node: 0.0 for node in nodes}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise BenchError(f"line {number}: capacitor with no value: {line.strip()}")
        value = spice_number(fields[3])
        if value is None:
            raise BenchError(f"line {number}: unreadable capacitance: {line.strip()}")
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"line {number}: capacitance out of range: {line.strip()}")
        for terminal in {fields[1], fields[2]}:
            if terminal in totals:
                totals[terminal] += value
    return totals


def read_figures(text):
    """Every 'name = number' line of an ngspice log; a number not read whole fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"unreadable number in: {line.strip()}") from error
        if not math.isfinite(value):
            raise BenchError(f"not a finite number in: {line.strip()}")
        figures[match.group(1).lower()] = value
    return figures


def assemble(template, header, netlist, includes, vring):
    """The ring_period deck with the given netlists and ring supply."""
    lines = template.splitlines()
    body = []
    settings = 0
    for line in lines[1:]:
        if re.match(r"^\.include\s+sg13g2_stdcell\.spice\s*$", line):
            continue
        if re.match(r"^\.param\s+vring_set\s*=", line):
            line = f".param vring_set = {vring:.4f}"
            settings += 1
        body.append(line)
    if settings != 1:
        raise BenchError(f"the deck sets vring_set on {settings} lines, not one")
    head = ["* core_phase: ring_period on the signoff netlist", f".include {header}", f".include {netlist}"]
    head += [f".include {path}" for path in includes]
    return "\n".join(head + body) + "\n"


def run_figures(log, returncode, wanted):
    """Figures of one run; a run that failed or printed none of WANTED raises."""
    if returncode != 0:
        raise BenchError(f"ngspice exit status {returncode}")
    match = FAILURE.search(log)
    if match:
        raise BenchError(f"'{match.group(0)}' in the log")
    figures = read_figures(log)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return figures


def judge(log, returncode):
    """Figures of one run; a run that failed or printed no period raises."""
    figures = run_figures(log, returncode, WANTED)
    if not 5.0 < figures["stage_ps"] < 500.0:
        raise BenchError(f"phase {figures['stage_ps']} ps is not a running ring")
    return figures


def next_supply(runs, target=TARGET_PS):
    """Supply for the target phase from (vring, phase) runs, phase taken as a power of vring."""
    if not runs:
        raise BenchError("no run to start the search from")
    if len(runs) == 1:
        slope = FIRST_SLOPE
    else:
        (v1, p1), (v2, p2) = runs[-2], runs[-1]
        if v1 == v2 or p1 == p2:
            raise BenchError("the search made no progress")
        slope = math.log(p1 / p2) / math.log(v2 / v1)
        if not 0.5 < slope < 20.0:
            raise BenchError(f"the phase does not fall with the supply (slope {slope:.2f})")
    vring, phase = runs[-1]
    return vring * (phase / target) ** (1.0 / slope)


def run_deck(folder, name, deck):
    """Write NAME.sp in FOLDER, run it in ngspice, and return its log and exit status."""
    with open(os.path.join(folder, f"{name}.sp"), "w", encoding="utf-8") as handle:
        handle.write(deck)
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8") as log:
        process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log"), encoding="utf-8", errors="replace") as handle:
        return handle.read(), process.returncode


def ring_includes():
    """The netlists of the ring's loads: the latch, the counter's level shifter and the kit's cells."""
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                            "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    loads = [os.path.join(ROOT, "build", "xschem", f"{cell}.spice") for cell in ("sa_latch", "cnt_ls")]
    return loads + [stdcells]


def simulate(folder, name, template, header, netlist, includes, vring):
    return judge(*run_deck(folder, name, assemble(template, header, netlist, includes, vring)))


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
        print(f"core_phase: {error.args[0]} is not set", file=sys.stderr)
        return 1
    vring = args.vring if args.vring is not None else VRING.get(corner)
    if vring is None:
        print(f"core_phase: no ring supply for corner {corner}", file=sys.stderr)
        return 1
    includes = ring_includes()
    for path in includes + [netlist]:
        if not os.path.isfile(path):
            print(f"core_phase: {path} does not exist", file=sys.stderr)
            return 1

    try:
        with open(netlist, encoding="utf-8") as handle:
            wiring = node_wiring(handle.read())
        with open(os.path.join(HERE, "ring_period.sp"), encoding="utf-8") as handle:
            template = handle.read()
        search = args.vring is None and corner in SEARCHED
        runs = []
        while True:
            figures = simulate(folder, f"phase{len(runs) + 1}", template, header, netlist,
                               includes, vring)
            runs.append((vring, figures["stage_ps"]))
            if not search or abs(figures["stage_ps"] / TARGET_PS - 1.0) <= TOLERANCE:
                break
            if len(runs) == MAX_RUNS:
                raise BenchError(f"no supply within {TOLERANCE:.0%} of {TARGET_PS} ps after {MAX_RUNS} runs")
            vring = round(next_supply(runs), 4)
    except (OSError, BenchError) as error:
        print(f"core_phase: {error}", file=sys.stderr)
        return 1

    values = [wiring[node] * 1e15 for node in NODES]
    lines = [f"runs = {len(runs)}", f"vring = {vring:.4f}", f"phase_ps = {figures['stage_ps']:.3f}",
             f"phase_spread_ps = {figures['phase_spread_ps']:.3f}", f"ring_ua = {figures['ring_ua']:.2f}"]
    lines += [f"wiring_{node}_ff = {value:.3f}" for node, value in zip(NODES, values)]
    lines += [f"wiring_min_ff = {min(values):.3f}", f"wiring_max_ff = {max(values):.3f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
