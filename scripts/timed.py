#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# timed.py    CPU and wall time of a command and all its children
# ---------------------------------------------------------------------------
"""Run a command, then print the CPU minutes of it and every process below it, and the wall minutes.

usage: python3 scripts/timed.py COMMAND [ARG ...]
"""

import resource
import subprocess
import sys
import time


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    start = time.monotonic()
    status = subprocess.call(argv[1:])
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"check time: {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU min, {wall / 60:.1f} min wall")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
