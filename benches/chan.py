#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chan.py    whole-channel conversions of eight known intervals
# ---------------------------------------------------------------------------
"""Whole channel at transistor level: one run of benches/chan.sp per interval, then the line.

The ring supply is settled once, in chan_settle.sp (regulator with the dummy ring
running), and every conversion starts from that state. Three short runs measure how far
vring and the gate network's zero have moved by the earliest hit, after the reset at
the start of the deck; the conversions then start off their settled values by that
much. The deck's operating point without its initial conditions, found once, is every
later run's starting guess.
"""

import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import chanfit  # noqa: E402

STOP_PERIOD_NS = 1e3 / 15.4
FASTEST_PERIOD_NS = 1e3 / (15.4 * 1.02)
INTERVALS_NS = [2, 9, 16, 23, 30, 37, 44, 50]
RANGE_NS = 57
SETTLED = ("vring", "gate", "zero")
SLOW = ("vring", "zero")
OFFSET_RUNS = 3

# hit times
# The supply is settled from 20 ns on. Stop edges stay 20 ns apart, because the sequence
# taps' RC sections recover about 5 ns after rearm at slow_cold and an edge before that
# clears stopped at once; the stop clock itself keeps them 63.66 ns apart at least.
SETTLED_NS = 20.0
EMPTY_EDGE_NS = 3.2
EDGE_SPACING_NS = 20.0
RANGE_HIT_NS = EMPTY_EDGE_NS + FASTEST_PERIOD_NS - RANGE_NS

# ngspice ends some failed runs with exit status 0, so its log is read too. A
# singular matrix during gmin stepping is only a warning and is not matched.
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|\berror\b|\bfailed\b|fatal|"
                     r"interrupted", re.IGNORECASE)
# A deck may end its run on a stop condition; ngspice reports that as an interruption,
# sometimes with a stale message of its time-step control in between.
STOPPED = re.compile(r"^\d+ *: condition met: stop +when [^\n]*\n\s*doAnalyses: [^\n]*\n"
                     r"\s*tran simulation interrupted\n", re.MULTILINE)


# When gmin and source stepping fail, ngspice finds the operating point by a
# transient start; a run that reports it finished is sound.
TRANSIENT_OP = re.compile(r"^Note: Transient op finished successfully$", re.MULTILINE)
STEPPING = re.compile(r"^Warning: (dynamic gmin|true gmin|spice3 gmin|source) stepping failed$",
                      re.MULTILINE | re.IGNORECASE)


class RunError(Exception):
    pass


IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$")
IC_NODE = re.compile(r"\bv\(([^()\s]+)\)\s*=")


def nodesets(text, template):
    """.nodeset lines from the node voltages that wrnodev wrote, leaving out the nodes that
    TEMPLATE sets by .ic, since an initial condition holds them in the operating point."""
    held = set()
    for line in template.splitlines():
        if line.lower().startswith(".ic"):
            held.update(node.lower() for node in IC_NODE.findall(line))
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if not match:
            raise RunError(f"cannot read the operating point's line '{line}'")
        node, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise RunError(f"cannot read the operating point's line '{line}'") from None
        if node.lower() not in held:
            lines.append(f".nodeset v({node})={value!r}")
    if not lines:
        raise RunError("the operating point holds no node")
    return lines


def stdcells_path():
    """The kit's standard-cell netlist under PDK_ROOT."""
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                        "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def signoff_run(environ=None):
    """Folder, supply, header and netlist that signoff gives a command bench."""
    environ = os.environ if environ is None else environ
    try:
        return (environ["SIGNOFF_DIR"], float(environ["SIGNOFF_VDD"]), environ["SIGNOFF_HEADER"],
                environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set") from None
    except ValueError:
        raise RunError(f"SIGNOFF_VDD '{environ['SIGNOFF_VDD']}' is not a number") from None


def require_files(*paths):
    """Raise RunError for the first of PATHS that does not exist."""
    for path in paths:
        if not os.path.isfile(path):
            raise RunError(f"{path} does not exist")


def conversion_name(interval):
    return "c9" if interval == RANGE_NS else f"c{INTERVALS_NS.index(interval) + 1}"


def assemble(template, title, header, netlist, stdcells, params, extra=()):
    """A runnable deck from a bench template: includes and EXTRA lines first, then PARAMS set on
    their .param lines."""
    lines = template.replace("$ROOT", ROOT).splitlines()
    body = lines[1:]
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+(.*\b){name}\s*=\s*\S+")
        hits = [k for k, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise RunError(f"the template sets {name} on {len(hits)} .param lines, not one")
        k = hits[0]
        body[k] = re.sub(rf"\b{name}\s*=\s*\S+", f"{name} = {value}", body[k], count=1)
    head = [title, f".include {header}", f".include {netlist}"]
    if stdcells:
        head.append(f".include {stdcells}")
    head += list(extra)
    return "\n".join(head + body) + "\n"


def failed(text, returncode):
    """Why a run failed, or None: its exit status, then ngspice's error and abort messages.

    The report of a stop condition that the deck set is not a failure."""
    if returncode != 0:
        return f"exit status {returncode}"
    if TRANSIENT_OP.search(text):
        text = STEPPING.sub("", text)
    match = FAILURE.search(STOPPED.sub("", text))
    return f"'{match.group(0)}' in its log" if match else None


def run_decks(folder, names, jobs):
    """Run NAME.sp in FOLDER, in the order given, JOBS at a time, one thread each; the logs' text by name."""
    texts = {}
    errors = []
    waiting = list(names)
    running = []
    while waiting or running:
        while waiting and len(running) < max(1, jobs):
            name = waiting.pop(0)
            log = open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8")
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            running.append((name, process, log))
        pid, status = os.wait()
        done = [run for run in running if run[1].pid == pid]
        if not done:
            continue
        name, process, log = done[0]
        running.remove(done[0])
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        with open(log.name, encoding="utf-8", errors="replace") as handle:
            texts[name] = handle.read()
        reason = failed(texts[name], process.returncode)
        if reason:
            errors.append(f"{name} failed ({reason}), see {log.name}")
        for line in texts[name].splitlines():
            if "Total analysis time" in line:
                print(f"{name}: {line.strip()}")
    if errors:
        raise RunError("; ".join(errors))
    return texts


def settled_state(text):
    """Regulator state at the end of the settle deck, as node voltages."""
    figures = chanfit.read_figures(text)
    state = {}
    for name in SETTLED + ("span",):
        key = f"settled_{name}"
        if key not in figures:
            raise chanfit.FitError(f"the settle deck did not print {key}")
        state[name] = figures[key]
    if not 0.3 < state["vring"] < 1.1:
        raise chanfit.FitError(f"settled ring supply {state['vring']} V is out of range")
    return state


def hit_time(interval):
    """When the SiPM pulse starts, in ns: right after the dead time for the range conversion,
    otherwise once the supply has settled and late enough to keep the stop edges apart."""
    if interval == RANGE_NS:
        return RANGE_HIT_NS
    return max(SETTLED_NS, EMPTY_EDGE_NS + EDGE_SPACING_NS - interval)


def conversion_params(interval, state, offsets=None):
    offsets = offsets or {}
    params = {"interval": f"{interval}n", "hit": f"{hit_time(interval):.3f}n"}
    params.update({f"{name}_settled": f"{state[name]:.6f}" for name in SETTLED})
    params.update({f"{name}_offset": f"{offsets.get(name, 0.0):.7f}" for name in SLOW})
    return params


def start_offsets(text, state, offsets=None):
    """Offsets of vring and the zero that bring them to their settled values at the earliest
    hit, from a run that started with OFFSETS."""
    offsets = offsets or {}
    figures = chanfit.read_figures(text)
    corrected = {}
    for name in SLOW:
        if f"{name}_check" not in figures:
            raise chanfit.FitError(f"the offset run did not print {name}_check")
        corrected[name] = offsets.get(name, 0.0) + state[name] - figures[f"{name}_check"]
    return corrected


def supply_lines(texts, state, offsets):
    """Worst distance of vring from its settled value when the dummy ring starts, of vring and
    the gate at the earliest hit and of vring at the own hit, and vring's span."""
    worst = {"vring_start": 0.0, "vring_check": 0.0, "gate_check": 0.0, "vring_hit": 0.0,
             "vring_span": 0.0}
    for text in texts:
        figures = chanfit.read_figures(text)
        for name in worst:
            if name not in figures:
                raise chanfit.FitError(f"a conversion did not print {name}")
            settled = state["gate"] if name == "gate_check" else state["vring"]
            value = figures[name] if name == "vring_span" else figures[name] - settled
            worst[name] = max(worst[name], value, key=abs)
    return [f"settled_vring = {state['vring']:.5f}", f"settled_span_mv = {state['span'] * 1e3:.3f}",
            f"vring_offset_mv = {offsets['vring'] * 1e3:.3f}",
            f"zero_offset_mv = {offsets['zero'] * 1e3:.3f}",
            f"start_error_mv = {worst['vring_start'] * 1e3:.3f}",
            f"check_error_mv = {worst['vring_check'] * 1e3:.3f}",
            f"gate_check_error_mv = {worst['gate_check'] * 1e3:.3f}",
            f"hit_error_mv = {worst['vring_hit'] * 1e3:.3f}",
            f"vring_span_mv = {worst['vring_span'] * 1e3:.3f}"]


def collate(texts):
    """The figures of every conversion under its conversion's name, as chanfit reads them."""
    lines = []
    for interval, text in texts:
        figures = chanfit.read_figures(text)
        name = conversion_name(interval)
        if figures.get("interval_ns") is None or abs(figures["interval_ns"] - interval) > 1e-6:
            raise chanfit.FitError(f"the run of {interval} ns did not print its interval")
        for key, value in figures.items():
            lines.append(f"{name}_{key} = {value!r}")
    return "\n".join(lines) + "\n"


def judge(text, vdd):
    """Figures of the eight spec intervals and of the range conversion, as printed lines."""
    figures = chanfit.read_figures(text)
    converted = chanfit.conversions(figures, vdd)
    lines = []
    for k, _, code, valid in converted:
        lines += [f"code_{k} = {code}", f"valid_{k} = {int(valid)}"]
    linear = [conversion for conversion in converted if conversion[1] in INTERVALS_NS]
    top = [conversion for conversion in converted if conversion[1] == RANGE_NS]
    if len(linear) != len(INTERVALS_NS) or len(top) != 1:
        raise chanfit.FitError(f"{len(converted)} conversions read, {len(INTERVALS_NS) + 1} expected")
    invalid = [k for k, _, _, valid in linear if not valid]
    if invalid:
        raise chanfit.FitError(f"conversions {invalid} are not valid")
    error, slope = chanfit.endpoint_error([(interval, code) for _, interval, code, _ in linear])
    _, first_interval, first_code, _ = min(linear, key=lambda conversion: conversion[1])
    _, _, top_code, top_valid = top[0]
    top_error = abs(top_code - (first_code + slope * (RANGE_NS - first_interval)))
    lines += [f"range_valid = {int(top_valid)}", f"range_error_lsb = {top_error:.4f}",
              f"lsb_ps = {1000.0 / slope:.3f}", f"max_error_lsb = {error:.4f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3, help="conversions run at once, one thread each")
    parser.add_argument("--intervals", type=float, nargs="+", default=INTERVALS_NS + [RANGE_NS],
                        help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    try:
        folder, vdd, header, netlist = signoff_run()
    except RunError as error:
        print(f"chan: {error}", file=sys.stderr)
        return 1
    stdcells = stdcells_path()
    cosim = os.path.join(ROOT, "build", "rtl", "readout_ready1.vvp")
    with open(os.path.join(HERE, "chan_settle.sp"), encoding="utf-8") as handle:
        settle_template = handle.read()
    with open(os.path.join(HERE, "chan.sp"), encoding="utf-8") as handle:
        template = handle.read()

    try:
        require_files(cosim, stdcells)
        first = min(INTERVALS_NS)
        with open(os.path.join(folder, "settle.sp"), "w", encoding="utf-8") as handle:
            handle.write(assemble(settle_template, "* chan settle", header, netlist, None, {}))
        with open(os.path.join(folder, "start.sp"), "w", encoding="utf-8") as handle:
            handle.write(assemble(template, "* chan operating point", header, netlist, stdcells,
                                  {"op_run": "1"}))
        state = settled_state(run_decks(folder, ["settle", "start"], args.jobs)["settle"])
        with open(os.path.join(folder, "start.ic"), encoding="utf-8") as handle:
            guess = nodesets(handle.read(), template)

        # the excursion depends a little on where it starts, so each run refines the offsets
        offsets = {}
        for name in [f"offset{k + 1}" for k in range(OFFSET_RUNS)]:
            with open(os.path.join(folder, f"{name}.sp"), "w", encoding="utf-8") as handle:
                params = conversion_params(first, state, offsets)
                params["offset_run"] = "1"
                handle.write(assemble(template, f"* chan {first} ns, start offsets", header, netlist,
                                      stdcells, params, guess))
            offsets = start_offsets(run_decks(folder, [name], 1)[name], state, offsets)

        names = {}
        for interval in args.intervals:
            interval = int(interval) if float(interval).is_integer() else interval
            name = conversion_name(interval)
            names[name] = interval
            with open(os.path.join(folder, f"{name}.sp"), "w", encoding="utf-8") as handle:
                handle.write(assemble(template, f"* chan {interval} ns", header, netlist, stdcells,
                                      conversion_params(interval, state, offsets), guess))
        longest_first = sorted(names, key=lambda name: -names[name])
        texts = run_decks(folder, longest_first, args.jobs)
        collated = collate([(interval, texts[name]) for name, interval in names.items()])
        supply = supply_lines([texts[name] for name in names], state, offsets)
        if len(names) < len(INTERVALS_NS) + 1:
            print(collated + "\n".join(supply))
            return 0
        lines = judge(collated, vdd)
    except (OSError, RunError, chanfit.FitError) as error:
        print(f"chan: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + supply))
    return 0


if __name__ == "__main__":
    sys.exit(main())
