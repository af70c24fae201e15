#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chanfit.py    codes from pin voltages, error from the endpoint line
# ---------------------------------------------------------------------------
"""Reads the conversions that a whole-channel deck printed and judges them.

The deck prints, for conversion k, the interval as ``interval_k_ns`` and the
voltage of every output pin at the sample time as ``k_code11`` ... ``k_code0``
and ``k_valid``. Each pin is read against half the supply, the code is
assembled, and the largest distance of a code from the straight line through
the first and the last conversion is printed in LSB.
"""

import argparse
import math
import os
import re
import sys

CODE_BITS = 12
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(.*)$")


class FitError(Exception):
    pass


def read_figures(text):
    """Every 'name = number' line of a log. A value that is not one whole finite number fails."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise FitError(f"unreadable number in: {line.strip()}") from error
        if not math.isfinite(value):
            raise FitError(f"not a finite number in: {line.strip()}")
        figures[match.group(1).lower()] = value
    return figures


def pin_level(figures, name, vdd):
    if name not in figures:
        raise FitError(f"missing pin voltage {name}")
    volts = figures[name]
    if not -0.2 * vdd <= volts <= 1.2 * vdd:
        raise FitError(f"{name} = {volts} V lies outside the supply")
    if 0.3 * vdd < volts < 0.7 * vdd:
        raise FitError(f"{name} = {volts} V is neither low nor high")
    return volts > 0.5 * vdd


def conversions(figures, vdd):
    numbers = sorted(int(key[1:].split("_")[0]) for key in figures
                     if re.fullmatch(r"c\d+_interval_ns", key))
    if not numbers:
        raise FitError("no conversion was printed")
    result = []
    for k in numbers:
        code = 0
        for bit in range(CODE_BITS):
            if pin_level(figures, f"c{k}_code{bit}", vdd):
                code |= 1 << bit
        valid = pin_level(figures, f"c{k}_valid", vdd)
        result.append((k, figures[f"c{k}_interval_ns"], code, valid))
    return result


def endpoint_error(points):
    """Largest distance in LSB from the line through the shortest and longest interval."""
    if len(points) < 3:
        raise FitError("at least three conversions are needed")
    ordered = sorted(points)
    (t_first, c_first), (t_last, c_last) = ordered[0], ordered[-1]
    if t_last <= t_first:
        raise FitError("the intervals do not span a range")
    slope = (c_last - c_first) / (t_last - t_first)
    if slope <= 0:
        raise FitError("codes do not grow with the interval")
    return max(abs(code - (c_first + slope * (t - t_first))) for t, code in ordered), slope


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", help="run log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--expect", type=int, default=None,
                        help="conversions that must be valid (default: all that were printed)")
    args = parser.parse_args(argv)

    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not vdd > 0:
            raise FitError("the supply voltage is not known")
        with open(path, encoding="utf-8") as handle:
            figures = read_figures(handle.read())
        converted = conversions(figures, vdd)
        for k, interval, code, valid in converted:
            print(f"conversion {k}: {interval:g} ns, code {code}, valid {int(valid)}")
        if args.expect is not None and len(converted) != args.expect:
            raise FitError(f"{len(converted)} conversions printed, {args.expect} expected")
        invalid = [k for k, _, _, valid in converted if not valid]
        if invalid:
            raise FitError(f"conversions {invalid} are not valid")
        error, slope = endpoint_error([(interval, code) for _, interval, code, _ in converted])
    except (OSError, FitError) as error:
        print(f"chanfit: {error}", file=sys.stderr)
        return 1
    print(f"lsb_ps = {1000.0 / slope:.3f}")
    print(f"max_error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
