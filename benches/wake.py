#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wake.py    power-down release to settled supply and first valid code
# ---------------------------------------------------------------------------
"""Wake-up of the whole channel, judged against a separate run of the settled ring supply."""

import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import chan  # noqa: E402
import chanfit  # noqa: E402

BAND = 0.01
HIT_BEFORE_EDGE_NS = 30.0
START_WINDOW_NS = 5.0
WAVES = ("v(vring)", "v(ready)", "v(valid)", "v(xdut.xana.run)", "v(xdut.xana.stop_gated)")


class WakeError(Exception):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file (single scale, with names) as lists, by name."""
    with open(path, encoding="utf-8") as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise WakeError(f"{path} has no header line")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise WakeError(f"{path}, line {number}: {len(fields)} fields, {len(names)} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise WakeError(f"{path}, line {number}: unreadable number") from error
            if not all(math.isfinite(value) for value in values):
                raise WakeError(f"{path}, line {number}: not a finite number")
            for name, value in zip(names, values):
                columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(b < a for a, b in zip(times, times[1:])):
        raise WakeError(f"{path} holds no rising time scale")
    return columns


def crossing(t0, v0, t1, v1, level):
    return t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rises(times, values, level, after=0.0):
    """Every time after AFTER at which VALUES rise through LEVEL."""
    found = []
    for k in range(1, len(times)):
        if times[k] > after and values[k - 1] < level <= values[k]:
            found.append(max(after, crossing(times[k - 1], values[k - 1], times[k], values[k], level)))
    return found


def settled_at(times, values, reference, after):
    """When VALUES last enter the band of BAND around REFERENCE after AFTER; fails if they end outside."""
    limit = BAND * abs(reference)
    if abs(values[-1] - reference) > limit:
        raise WakeError(f"vring ends {values[-1]:.4f} V, outside 1 % of {reference:.4f} V")
    settled = after
    for k in range(len(times) - 1, 0, -1):
        if times[k - 1] < after:
            break
        if abs(values[k - 1] - reference) > limit:
            edge = reference + math.copysign(limit, values[k - 1] - reference)
            settled = crossing(times[k - 1], values[k - 1], times[k], values[k], edge)
            break
    return settled


def false_starts(starts, hits):
    """Ring starts that no hit in the START_WINDOW_NS before them explains."""
    return sum(1 for start in starts if not any(0 <= start - hit <= START_WINDOW_NS for hit in hits))


def edges_until(edges, moment):
    """How many of EDGES come at or before MOMENT."""
    return sum(1 for edge in edges if edge <= moment)


def judge(waves, reference, release_ns, first_ns, period_ns, vdd):
    """The wake figures, as printed lines, and the reason that the row cannot be judged (or None)."""
    for name in WAVES:
        if name not in waves:
            raise WakeError(f"the wake deck did not write {name}")
    times = [t * 1e9 for t in waves["time"]]
    level = vdd / 2
    end_error = 100.0 * (waves["v(vring)"][-1] - reference) / reference
    try:
        settled = settled_at(times, waves["v(vring)"], reference, release_ns)
    except WakeError:
        settled = None
    ready = rises(times, waves["v(ready)"], level, release_ns)
    valid = rises(times, waves["v(valid)"], level, release_ns)
    starts = rises(times, waves["v(xdut.xana.run)"], level, release_ns)
    gated = rises(times, waves["v(xdut.xana.stop_gated)"], level)
    hits = [first_ns + k * period_ns - HIT_BEFORE_EDGE_NS for k in range(1, 64)
            if first_ns + k * period_ns - HIT_BEFORE_EDGE_NS < times[-1]]

    # The run ends at the first valid code; a supply still outside the band then
    # leaves the settling time, and the figures that need it, unmeasured.
    lines = [f"vring_reference = {reference:.5f}", f"vring_end_error_pct = {end_error:.3f}",
             f"false_starts = {false_starts(starts, hits)}"]
    missing = None
    if settled is None:
        missing = f"vring ended {end_error:.2f} % from its settled value"
    else:
        lines.append(f"settled_ns = {settled - release_ns:.2f}")
    if ready:
        lines.append(f"ready_ns = {ready[0] - release_ns:.2f}")
        lines.append(f"ready_edge = {edges_until(gated, ready[0])}")
        if settled is not None:
            lines.append(f"ready_margin_ns = {ready[0] - settled:.2f}")
    else:
        missing = missing or "ready did not rise within the run"
    if valid:
        lines.append(f"valid_ns = {valid[0] - release_ns:.2f}")
        lines.append(f"valid_edge = {edges_until(gated, valid[0])}")
        if settled is not None:
            lines.append(f"wake_ns = {max(settled, valid[0]) - release_ns:.2f}")
    else:
        missing = missing or "no valid code within the run"
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=None, help="stop period in ns (default: the deck's)")
    args = parser.parse_args(argv)
    try:
        folder, vdd, header, netlist = chan.signoff_run()
    except chan.RunError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    stdcells = chan.stdcells_path()
    cosim = os.path.join(ROOT, "build", "rtl", "readout.vvp")
    params = {} if args.period is None else {"period": f"{args.period}n"}
    try:
        chan.require_files(cosim, stdcells)
        with open(os.path.join(HERE, "chan_settle.sp"), encoding="utf-8") as handle:
            settle = chan.assemble(handle.read(), "* wake reference", header, netlist, None, {})
        with open(os.path.join(HERE, "wake.sp"), encoding="utf-8") as handle:
            deck = chan.assemble(handle.read(), "* wake", header, netlist, stdcells, params)
        for name, text in (("reference", settle), ("wake", deck)):
            with open(os.path.join(folder, f"{name}.sp"), "w", encoding="utf-8") as handle:
                handle.write(text)
        texts = chan.run_decks(folder, ["reference", "wake"], 1)
        reference = chan.settled_state(texts["reference"])["vring"]
        printed = chanfit.read_figures(texts["wake"])
        for name in ("release_ns", "first_ns", "period_ns"):
            if name not in printed:
                raise WakeError(f"the wake deck did not print {name}")
        waves = read_waves(os.path.join(folder, "wake.txt"))
        lines, missing = judge(waves, reference, printed["release_ns"], printed["first_ns"],
                               printed["period_ns"], vdd)
    except (OSError, chan.RunError, chanfit.FitError, WakeError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    # The figures that were measured are printed even so; the rows whose figure is
    # missing then fail as not measured.
    print("\n".join(lines))
    if missing:
        print(f"wake: {missing}, so not every figure is printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
