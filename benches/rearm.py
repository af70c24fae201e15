#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rearm.py    hits right after a conversion's rearm
# ---------------------------------------------------------------------------
"""Hits right after a conversion's rearm, on the conversion part of the channel.

At the fastest stop clock a 57 ns interval starts 6.66 ns after the stop edge that
ended the conversion before it. Each such hit here follows a 40 ns conversion and
must read valid and on the line through a 2 ns and a 50 ns conversion. The ring
supply and vdd_sw are ideal sources, and the readout runs in d_cosim. Each hit has a
deck of its own, and the line's deck also times the sequence after a stop edge.
"""

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import chan  # noqa: E402
import chanfit  # noqa: E402

# ---------------------------------------------------------------------------
# Sequences
# ---------------------------------------------------------------------------

PERIOD_NS     = chan.FASTEST_PERIOD_NS
RESET_NS      = 1.0
START_NS      = 3.0
STOP_HIGH_NS  = 30.0
HIT_HIGH_NS   = 5.0
EDGE_NS       = 0.1
SAMPLE_NS     = 8.0

# Periods of a deck as (role, value, period). The first conversion after reset
# reads invalid, since the readout is not ready yet, so the line's deck opens
# with an empty stop edge. A rearm hit's value is its time after the opening stop
# edge, every other value the interval. The line's 2 ns conversion ends 20 ns
# after the 50 ns one, long after park and the sequence taps have settled, to
# spare 44 ns of simulation.
SHORT_PERIOD_NS = 20.0
REARM_HITS_NS = [6.66, 7.0, 7.4, 8.0]
DECKS = {"line": [("empty", None, None), ("line", 50.0, PERIOD_NS), ("line", 2.0, SHORT_PERIOD_NS)]}
DECKS.update({f"hit{k}": [("before", 40.0, None), ("rearm", after, PERIOD_NS)]
              for k, after in enumerate(REARM_HITS_NS, start=1)})

# park and sequence timing after the 50 ns conversion's stop edge
TIMED_DECK     = "line"
TIMED_EDGE     = 1
PARK_PATTERN   = (0, 1, 0, 1, 0, 0, 1, 0, 1)
PARK_BAND      = 0.1
PARK_WINDOW_NS = 14.0

SPICE = ["gate", "counter", "conversion", "slicetimer"]
CAPTURE_OUTPUTS = ([f"q{k}" for k in range(8, -1, -1)] + [f"c{k}" for k in range(6, -1, -1)]
                   + ["half", "overflow", "started"])


class RearmError(Exception):
    pass


def schedule(periods):
    """Stop edges, hit times and conversions (name, role, interval, hit after the opening edge).

    A conversion's name holds the index of the stop edge that ends it."""
    role, value, _ = periods[0]
    if role == "empty":
        edges, hits, conversions = [START_NS], [], []
    elif role in ("line", "before"):
        edges, hits = [START_NS + value], [START_NS]
        conversions = [("c0", role, value, None)]
    else:
        raise RearmError(f"a deck cannot open with role {role}")
    for role, value, period in periods[1:]:
        if role == "rearm":
            after, interval = value, period - value
        elif role in ("line", "before"):
            after, interval = period - value, value
        else:
            raise RearmError(f"unknown role {role}")
        if not 0 < after < period:
            raise RearmError(f"a hit {after} ns after its stop edge lies outside the period")
        hits.append(edges[-1] + after)
        edges.append(edges[-1] + period)
        conversions.append((f"c{len(edges) - 1}", role, round(interval, 4), round(after, 4)))
    return edges, hits, conversions


def pwl_pulses(starts_ns, high_ns):
    points = ["0 0"]
    for start in starts_ns:
        points += [f"{start - EDGE_NS / 2:.4f}n 0", f"{start + EDGE_NS / 2:.4f}n {{vdd}}",
                   f"{start + high_ns - EDGE_NS / 2:.4f}n {{vdd}}",
                   f"{start + high_ns + EDGE_NS / 2:.4f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def stop_high(edges):
    """High time of the stop clock: STOP_HIGH_NS, or half the shortest period of the deck."""
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])]
    return min([STOP_HIGH_NS] + [period / 2 for period in periods])


def timing_measures(edge_ns):
    """Capture, re-park and rearm after EDGE_NS, and the last moment each main-ring node lies
    outside its park band, or 0 where it never does."""
    end = edge_ns + PARK_WINDOW_NS
    lines = [f"meas tran vring_level find v(vring) at={edge_ns:.4f}n",
             f"meas tran capture_s when v(capture)=$&half rise=1 from={edge_ns:.4f}n",
             f"meas tran repark_s when v(xconv.park_main)=$&half rise=1 from={edge_ns:.4f}n",
             f"meas tran rearm_s when v(xconv.clear_n)=$&half rise=1 from={edge_ns:.4f}n"]
    for k, high in enumerate(PARK_PATTERN):
        lines += [f"let outside{k} = (abs(v(xconv.n{k}) - {high}*vring_level) gt {PARK_BAND}*vring_level)"
                  " * time",
                  f"meas tran park{k}_s max outside{k} from={edge_ns:.4f}n to={end:.4f}n",
                  f"meas tran park{k}_end find v(xconv.n{k}) at={end:.4f}n"]
    return lines


def deck(name, periods, header, netlist, stdcells, cosim):
    edges, hits, conversions = schedule(periods)
    end = edges[-1] + SAMPLE_NS + 0.2
    lines = [f"* rearm bench, {name}", f".include {header}", f".include {netlist}", f".include {stdcells}"]
    lines += [f".include {os.path.join(ROOT, 'spice', block + '.spice')}" for block in SPICE]
    lines += [f".include {os.path.join(ROOT, 'benches', 'corner_code.inc')}", ""]

    lines += ["* ideal supplies, the ring supply at the corner's 50 ps level",
              "vdd      vdd      0 {vdd}",
              "vsw      vdd_sw   0 {vdd}",
              "vring    vring    0 {vring_50ps}",
              "vpd      pd       0 0",
              "vcalen   cal_en   0 0",
              "vcalst   cal_start 0 0",
              ".csparam half = {vdd/2}", "",
              "* reset, stop and hit through kit buffers from 100 ps edges",
              f"vrst     rst_src  0 pwl(0 0 {RESET_NS - EDGE_NS / 2:.3f}n 0 {RESET_NS + EDGE_NS / 2:.3f}n {{vdd}})",
              "xrstb    rst_sw_n rst_src vdd 0 sg13g2_buf_1",
              f"vstop    stop_src 0 {pwl_pulses(edges, stop_high(edges))}",
              "xstopb   stop     stop_src vdd 0 sg13g2_buf_1",
              f"vhit     hit_src  0 {pwl_pulses(hits, HIT_HIGH_NS)}",
              "xhitb    hit      hit_src  vdd 0 sg13g2_buf_1", ""]

    outputs = " ".join(CAPTURE_OUTPUTS)
    lines += ["xconv    hit stop cal_start cal_en pd rst_sw_n capture started "
              + " ".join(CAPTURE_OUTPUTS[:-1]),
              "+        run en_main en_dummy stop_gated vring vdd_sw vdd 0 conversion", "",
              "* every capture output into a kit buffer"]
    lines += [f"xload_{output:<9}load_{output} {output} vdd_sw 0 sg13g2_buf_1" for output in CAPTURE_OUTPUTS]
    lines += ["", "* readout",
              f"xread    vdd_sw capture rst_sw_n {outputs}",
              "+        " + " ".join(f"code{bit}" for bit in range(11, -1, -1)) + " valid ready 0 readout_port",
              f'.model readout_logic d_cosim simulation="ivlng" sim_args=["{cosim}"]', ""]

    saved = ["v(valid)"] + [f"v(code{bit})" for bit in range(12)]
    if name == TIMED_DECK:
        saved += ["v(vring)", "v(capture)", "v(xconv.park_main)", "v(xconv.clear_n)"]
        saved += [f"v(xconv.n{k})" for k in range(9)]
    control = [".control", "set num_threads=1", "option klu", "save " + " ".join(saved),
               f"tran 50p {end:.3f}n"]
    for conversion, role, interval, after in conversions:
        sample = edges[int(conversion[1:])] + SAMPLE_NS
        control.append(f"echo {conversion}_interval_ns = {interval}")
        control += [f"meas tran {conversion}_code{bit} find v(code{bit}) at={sample:.4f}n"
                    for bit in range(12)]
        control.append(f"meas tran {conversion}_valid find v(valid) at={sample:.4f}n")
    if name == TIMED_DECK:
        control += timing_measures(edges[TIMED_EDGE])
    control += ["rusage time", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

def read_conversions(figures, periods, vdd):
    """Role, interval, code and valid of every conversion of one deck, by its name."""
    _, _, conversions = schedule(periods)
    read = {f"c{k}": (code, valid) for k, _, code, valid in chanfit.conversions(figures, vdd)}
    if sorted(read) != sorted(name for name, _, _, _ in conversions):
        raise RearmError(f"conversions {sorted(read)} read, {len(conversions)} expected")
    return {name: (role, interval, after) + read[name] for name, role, interval, after in conversions}


def park_time(figures, edge_ns):
    """ns from EDGE_NS until every main-ring node stays in its park band."""
    vring = figures.get("vring_level")
    if vring is None or not vring > 0:
        raise RearmError("the ring supply was not measured")
    latest = edge_ns
    for k, high in enumerate(PARK_PATTERN):
        for key in (f"park{k}_s", f"park{k}_end"):
            if key not in figures:
                raise RearmError(f"{key} was not measured")
        if abs(figures[f"park{k}_end"] - high * vring) > PARK_BAND * vring:
            raise RearmError(f"n{k} is not parked {PARK_WINDOW_NS} ns after the stop edge")
        latest = max(latest, figures[f"park{k}_s"] * 1e9)
    return latest - edge_ns


def event_ns(figures, name, edge_ns):
    if name not in figures:
        raise RearmError(f"{name} was not measured")
    return figures[name] * 1e9 - edge_ns


def judge(figures, vdd, decks=DECKS):
    """The bench's figures, as printed lines, from the figures of every deck by its name."""
    missing = [name for name in decks if name not in figures]
    if missing:
        raise RearmError(f"no figures of {', '.join(missing)}")
    read = {name: read_conversions(figures[name], periods, vdd) for name, periods in decks.items()}

    line = sorted((interval, code, valid) for conversions in read.values()
                  for role, interval, _, code, valid in conversions.values() if role == "line")
    if len(line) != 2 or not all(valid for _, _, valid in line):
        raise RearmError("the line's two conversions are not both valid")
    (first, first_code, _), (last, last_code, _) = line
    slope = (last_code - first_code) / (last - first)
    if slope <= 0:
        raise RearmError("codes do not grow with the interval")

    lines = [f"line_{interval:g}ns_code = {code}" for interval, code, _ in line]
    lines.append(f"lsb_ps = {1000.0 / slope:.3f}")
    missed = 0
    errors = []
    for name, conversions in read.items():
        for role, interval, after, code, valid in conversions.values():
            if role != "rearm":
                continue
            lines += [f"{name}_after_ns = {after}", f"{name}_code = {code}", f"{name}_valid = {int(valid)}"]
            if not valid:
                missed += 1
                continue
            error = code - (first_code + slope * (interval - first))
            errors.append(abs(error))
            lines.append(f"{name}_error_lsb = {error:.3f}")
    lines.append(f"missed = {missed}")
    if errors:
        lines.append(f"error_lsb = {max(errors):.3f}")

    timed = figures[TIMED_DECK]
    edge = schedule(decks[TIMED_DECK])[0][TIMED_EDGE]
    for name in ("capture", "repark", "rearm"):
        lines.append(f"{name}_ns = {event_ns(timed, f'{name}_s', edge):.3f}")
    lines.append(f"park_ns = {park_time(timed, edge):.3f}")
    lines.append(f"vring_v = {timed['vring_level']:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="decks run at once, one thread each")
    args = parser.parse_args(argv)
    try:
        folder, vdd, header, netlist = chan.signoff_run()
    except chan.RunError as error:
        print(f"rearm: {error}", file=sys.stderr)
        return 1
    stdcells = chan.stdcells_path()
    cosim = os.path.join(ROOT, "build", "rtl", "readout_ready1.vvp")
    try:
        chan.require_files(cosim, stdcells)
        for name, periods in DECKS.items():
            with open(os.path.join(folder, f"{name}.sp"), "w", encoding="utf-8") as handle:
                handle.write(deck(name, periods, header, netlist, stdcells, cosim))
        texts = chan.run_decks(folder, list(DECKS), args.jobs)
        lines = judge({name: chanfit.read_figures(text) for name, text in texts.items()}, vdd)
    except (OSError, RearmError, chan.RunError, chanfit.FitError) as error:
        print(f"rearm: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
