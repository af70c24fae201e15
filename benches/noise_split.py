#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_split.py    decision-point jitter of the noise bench by block
# ---------------------------------------------------------------------------
"""Split the comparator's decision-point noise of the noise bench by block.

usage: python3 benches/noise_split.py [RUN_FOLDER]     (default: $SIGNOFF_DIR)
"""

import math
import os
import re
import sys

RAW_NAME = "noise_split.raw"
LOG_NAME = "run.log"
PREFIX   = "onoise_total_"
BLOCKS   = ("fe", "disc", "bias", "sipm")
SLOPE    = re.compile(r"^stage1_slope_mv_ns = ([-+0-9.eE]+)\s*$", re.MULTILINE)
TOTAL    = re.compile(r"^stage1_noise_mv = ([-+0-9.eE]+)\s*$", re.MULTILINE)

# The generators add up to onoise_total to rounding. ngspice's own device
# totals integrate each device's summed density apart and miss it by a few
# per cent, so they are never used.
TOLERANCE = 1e-3
LARGEST   = 6


class SplitError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_raw(text):
    """(name, value) of every vector of a one-point ASCII raw file, in file order."""
    lines = text.splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SplitError(f"not an ASCII raw file: {error}") from None
    if points != 1:
        raise SplitError(f"expected one point, found {points}")

    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) != 4 or not fields[1].isdigit():
            raise SplitError(f"unreadable variable line: {line!r}")
        name = fields[2]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)

    values = []
    for index, line in enumerate(lines[values_at:values_at + count]):
        fields = line.split()
        if index == 0 and len(fields) == 2 and fields[0] == "0":
            fields = fields[1:]
        if len(fields) != 1:
            raise SplitError(f"unreadable value line: {line!r}")
        try:
            values.append(float(fields[0]))
        except ValueError:
            raise SplitError(f"unreadable value line: {line!r}") from None
    if len(names) != count or len(values) != count:
        raise SplitError(f"expected {count} vectors, read {len(names)} names and {len(values)} values")
    return list(zip(names, values))


def read_figure(pattern, text, name):
    matches = pattern.findall(text)
    if not matches:
        raise SplitError(f"{name} is missing from the run log")
    return float(matches[-1])


# ---------------------------------------------------------------------------
# Devices and blocks
# ---------------------------------------------------------------------------

def device_powers(vectors):
    """Output noise power of each device, summed over its generators.

    ngspice names a device's total onoise_total_DEVICE and each of its generators
    onoise_total_DEVICE_GENERATOR, and device names hold underscores too. A
    name is taken as a device when another name extends it by '_', and each
    generator goes to the longest such device. PSP lists its two flicker
    generators under one name, so every entry of a name is added.
    """
    entries = [(name[len(PREFIX):], value) for name, value in vectors if name.startswith(PREFIX)]
    names = {name for name, _ in entries}
    devices = set()
    for name in names:
        for position, character in enumerate(name):
            if character == "_" and name[:position] in names:
                devices.add(name[:position])

    powers = {device: 0.0 for device in devices}
    for name, value in entries:
        if name in devices:
            continue
        owners = [name[:position] for position in range(len(name) - 1, 0, -1)
                  if name[position] == "_" and name[:position] in devices]
        if not owners:
            raise SplitError(f"noise generator {name} belongs to no device")
        powers[owners[0]] += value * value
    return powers


def block_of(device):
    """Top-level instance that holds a device, without its 'x'."""
    parts = device.split(".")
    if len(parts) < 3:
        return "top"
    block = parts[1]
    return block[1:] if block.startswith("x") else block


def split(vectors):
    """Output noise of every block and of every device, and the total they add up to."""
    totals = [value for name, value in vectors if name == "onoise_total"]
    if not totals:
        raise SplitError("onoise_total is missing")
    devices = device_powers(vectors)
    if not devices:
        raise SplitError("no device noise in the raw file (was the noise run given points per summary?)")

    powers = {}
    for device, power in devices.items():
        block = block_of(device)
        powers[block] = powers.get(block, 0.0) + power
    summed = math.sqrt(sum(powers.values()))
    if abs(summed - totals[0]) > TOLERANCE * totals[0]:
        raise SplitError(f"generators add up to {summed:.6g} V against a total of {totals[0]:.6g} V")
    blocks = {block: math.sqrt(power) for block, power in powers.items()}
    return blocks, totals[0], {device: math.sqrt(power) for device, power in devices.items()}


def jitter(blocks, slope_mv_ns):
    """Jitter of each named block and of the rest, in ps, at the given slope."""
    if slope_mv_ns <= 0:
        raise SplitError(f"slope {slope_mv_ns} mV/ns is not positive")
    slope = slope_mv_ns * 1e6
    shares = {block: 1e12 * blocks.get(block, 0.0) / slope for block in BLOCKS}
    rest = sum(value * value for block, value in blocks.items() if block not in BLOCKS)
    shares["others"] = 1e12 * math.sqrt(rest) / slope
    return shares


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def report(folder):
    try:
        with open(os.path.join(folder, RAW_NAME), encoding="utf-8") as handle:
            vectors = read_raw(handle.read())
        with open(os.path.join(folder, LOG_NAME), encoding="utf-8", errors="replace") as handle:
            log = handle.read()
    except OSError as error:
        raise SplitError(str(error)) from None

    blocks, total, devices = split(vectors)
    logged = read_figure(TOTAL, log, "stage1_noise_mv")
    if abs(1000 * total - logged) > 1e-4 * logged:
        raise SplitError(f"raw total {1000 * total:.4g} mV differs from the logged {logged:.4g} mV")
    slope = read_figure(SLOPE, log, "stage1_slope_mv_ns")
    shares = jitter(blocks, slope)
    lines = [f"{block}_jitter_ps = {value:.4g}" for block, value in shares.items()]

    # largest devices, printed without '=' so that they are no figures
    largest = sorted(devices.items(), key=lambda item: (-item[1], item[0]))[:LARGEST]
    for device, value in largest:
        lines.append(f"largest device {device}: {1000 * value:.3f} mV, {1e6 * value / slope:.1f} ps")
    return lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lines = report(folder)
    except SplitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
