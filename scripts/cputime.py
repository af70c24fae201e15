#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cputime.py    CPU seconds of every bench run of a sign-off
# ---------------------------------------------------------------------------
"""Print the ngspice CPU time of each bench run under build/signoff/NAME/spec.

usage: python3 scripts/cputime.py FOLDER [FOLDER ...]
"""

import os
import re
import sys

TIME = re.compile(r"^(?:(\w+): )?Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


class CpuTimeError(Exception):
    pass


def deck_times(text):
    """(deck, seconds) for every 'Total analysis time' line of a run log."""
    times = []
    for line in text.splitlines():
        if "Total analysis time" not in line:
            continue
        match = TIME.match(line.strip())
        if not match:
            raise CpuTimeError(f"unreadable CPU time line: {line.strip()}")
        times.append((match.group(1) or "deck", float(match.group(2))))
    return times


def bench_runs(folder):
    """(bench, run, deck times) for every run folder of a sign-off output folder."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise CpuTimeError(f"{spec} does not exist")
    runs = []
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            path = os.path.join(spec, bench, run)
            logs = [name for name in ("command.log", "run.log") if os.path.isfile(os.path.join(path, name))]
            if not logs:
                continue
            with open(os.path.join(path, logs[0]), encoding="utf-8", errors="replace") as handle:
                runs.append((bench, run, deck_times(handle.read())))
    return runs


def report(folder):
    lines = []
    for bench, run, times in bench_runs(folder):
        if not times:
            lines.append(f"{bench:10s} {run:24s} no CPU time in its log")
            continue
        longest = max(times, key=lambda item: item[1])
        total = sum(seconds for _, seconds in times)
        lines.append(f"{bench:10s} {run:24s} {total:8.1f} s in {len(times)} deck(s), "
                     f"longest {longest[0]} {longest[1]:.1f} s")
    return lines


def summary(folders):
    """Total deck time of all runs in FOLDERS, and the longest deck, as one line."""
    decks = [(f"{os.path.basename(folder)}/{bench}/{run}/{deck}", seconds)
             for folder in folders for bench, run, times in bench_runs(folder) for deck, seconds in times]
    if not decks:
        raise CpuTimeError("no deck printed its CPU time")
    name, longest = max(decks, key=lambda item: item[1])
    total = sum(seconds for _, seconds in decks)
    return (f"ngspice CPU time: {total / 60:.1f} min in {len(decks)} deck(s), "
            f"longest {name} {longest / 60:.1f} min")


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        for folder in argv[1:]:
            print(f"CPU time of {folder}")
            print("\n".join(report(folder)))
        print(summary(argv[1:]))
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
