#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# freeze_sweep.py    odd and even phase widths of the frozen ring
# ---------------------------------------------------------------------------
"""Runs benches/ring_freeze.sp with its first freeze edge moved in steps of LSB/10.

Each run gives the nine frozen node voltages. Between two steps one node crosses
vring/2; its crossing is placed by interpolating its frozen voltage, and the
distance between neighbouring crossings is the width of one code. Codes that
start on a rising node and codes that start on a falling node alternate, and the
largest difference between neighbouring widths is printed in LSB.

usage: python3 benches/freeze_sweep.py --lsb-ps PS --vring VOLTS --steps N
       (with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set as signoff sets them)
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from core_phase import BenchError, run_figures, run_deck, ring_includes  # noqa: E402

NODES = 9
LAST_FREEZE_NS = 8.33


def assemble(template, header, netlist, includes, vring, freeze_ns):
    """The ring_freeze deck with the given netlists, ring supply and first freeze edge."""
    body = []
    found = {"vring_set": 0, "freeze_at": 0}
    for line in template.splitlines()[1:]:
        if re.match(r"^\.include\s+sg13g2_stdcell\.spice\s*$", line):
            continue
        for name, value in (("vring_set", f"{vring:.4f}"), ("freeze_at", f"{freeze_ns:.5f}n")):
            if re.match(rf"^\.param\s+{name}\s*=", line):
                line = f".param {name} = {value}"
                found[name] += 1
        body.append(line)
    if any(count != 1 for count in found.values()):
        raise BenchError(f"the deck sets vring_set and freeze_at on {found} lines, not one each")
    head = ["* freeze_sweep: ring_freeze on the signoff netlist", f".include {header}", f".include {netlist}"]
    head += [f".include {path}" for path in includes]
    return "\n".join(head + body) + "\n"


def frozen(log, returncode):
    """Frozen node voltages and half the ring supply from one run."""
    figures = run_figures(log, returncode, [f"ha{k}" for k in range(NODES)] + ["vring_avg"])
    return [figures[f"ha{k}"] for k in range(NODES)], figures["vring_avg"] / 2


def crossings(sweep):
    """(position in steps, node, rising) of every node crossing between neighbouring steps.

    sweep is a list of (voltages, threshold) in step order. A node counts as rising
    when it is above the threshold at the later freeze.
    """
    found = []
    for step in range(len(sweep) - 1):
        (before, threshold), (after, _) = sweep[step], sweep[step + 1]
        for node in range(NODES):
            low, high = before[node] - threshold, after[node] - threshold
            if (low > 0) == (high > 0):
                continue
            fraction = low / (low - high)
            found.append((step + fraction, node, high > 0))
    found.sort()
    return found


def widths(found):
    """Code widths in steps, each with the direction of the crossing that opens it."""
    return [(b[0] - a[0], a[2]) for a, b in zip(found, found[1:])]


def odd_even(found, steps_per_lsb):
    """Largest difference between neighbouring code widths and the mean width, in LSB."""
    measured = widths(found)
    if len(measured) < 2:
        raise BenchError(f"{len(found)} crossings found, at least three are needed")
    for (_, first), (_, second) in zip(measured, measured[1:]):
        if first == second:
            raise BenchError("two codes in a row open on the same direction, the frozen pattern is not a ring phase")
    largest = max(abs(a[0] - b[0]) for a, b in zip(measured, measured[1:])) / steps_per_lsb
    mean = sum(width for width, _ in measured) / len(measured) / steps_per_lsb
    return largest, mean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lsb-ps", type=float, required=True, help="free-running phase at this supply (ps)")
    parser.add_argument("--vring", type=float, required=True, help="ring supply (V)")
    parser.add_argument("--steps", type=int, default=41, help="freeze edges, LSB/10 apart, ending at 8.33 ns")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one thread each")
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"freeze_sweep: {error.args[0]} is not set", file=sys.stderr)
        return 1
    includes = ring_includes()
    step_ns = args.lsb_ps / 10 * 1e-3
    if not 0 < step_ns * (args.steps - 1) <= 0.35:
        print("freeze_sweep: the sweep must span at most 0.35 ns before 8.33 ns", file=sys.stderr)
        return 1

    with open(os.path.join(HERE, "ring_freeze.sp"), encoding="utf-8") as handle:
        template = handle.read()

    def run(step):
        freeze_ns = LAST_FREEZE_NS - step_ns * (args.steps - 1 - step)
        name = f"freeze{step:03d}"
        deck = assemble(template, header, netlist, includes, args.vring, freeze_ns)
        deck_path, log_path = (os.path.join(folder, f"{name}.{ext}") for ext in ("sp", "log"))
        # a finished run of the same deck in the folder is read again, not rerun
        if os.path.isfile(deck_path) and os.path.isfile(log_path):
            with open(deck_path, encoding="utf-8") as handle:
                same = handle.read() == deck
            if same:
                with open(log_path, encoding="utf-8", errors="replace") as handle:
                    try:
                        return frozen(handle.read(), 0)
                    except BenchError:
                        pass
        return frozen(*run_deck(folder, name, deck))

    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            sweep = list(pool.map(run, range(args.steps)))
        found = crossings(sweep)
        largest, mean = odd_even(found, 10.0)
    except (OSError, BenchError) as error:
        print(f"freeze_sweep: {error}", file=sys.stderr)
        return 1
    codes = widths(found)
    print(f"vring = {args.vring:.4f}")
    print(f"crossings = {len(found)}")
    print(f"mean_width_lsb = {mean:.3f}")
    for index, (width, rising) in enumerate(codes):
        print(f"width{index}_{'rise' if rising else 'fall'}_lsb = {width / 10:.3f}")
    print(f"odd_even_lsb = {largest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
