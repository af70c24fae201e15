#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# review.py    whole-channel runs of the design review
# ---------------------------------------------------------------------------
"""Whole-channel runs of the design review, one scenario a call (r1, r3 or r8)."""

import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import chan  # noqa: E402
import chanfit  # noqa: E402

# ---------------------------------------------------------------------------
# Stop clock, samples and windows
# ---------------------------------------------------------------------------

FASTEST_PERIOD_NS = chan.FASTEST_PERIOD_NS
SLOWEST_PERIOD_NS = 1e3 / (15.4 * 0.98)
SAMPLE_AFTER_NS   = 10.0
STEP_WINDOW_NS    = 2.0
INTERPOLATION_V   = 1e-5
SIPM_HITS         = 8

# r1: range, dead time, overflow and empty period
# The overflow needs a stop period of 132 ns, twice what the port allows. The five
# periods are split over two decks so that each stays under 250 ns.
REVIEW_PERIOD_NS  = 70.0
DEAD_HIT_NS       = 1.0
OVERFLOW_NS       = 125.0
OVERFLOW_START_NS = 7.0

R1_DECKS = {
    "r1_range":    [("range57", REVIEW_PERIOD_NS, REVIEW_PERIOD_NS - 57.0),
                    ("range60", REVIEW_PERIOD_NS, REVIEW_PERIOD_NS - 60.0),
                    ("dead", FASTEST_PERIOD_NS, DEAD_HIT_NS)],
    "r1_overflow": [("overflow", OVERFLOW_START_NS + OVERFLOW_NS, OVERFLOW_START_NS),
                    ("empty", FASTEST_PERIOD_NS, None)],
}
R1_VALID = {"range57": True, "range60": True, "dead": False, "overflow": False, "empty": False}

# r3: the same interval early and late in the period, after a conversion and after none
# The early case runs the stop clock at 37 ns, shorter than the port allows.
SHARED_INTERVAL_NS = 30.0
EARLY_HIT_NS       = 7.0
LATE_HIT_NS        = 25.0

R3_DECKS = {
    f"r3_{timing}": [(f"idle_{timing}", FASTEST_PERIOD_NS, None),
                     (f"{timing}_after_empty", hit + SHARED_INTERVAL_NS, hit),
                     (f"{timing}_after_conversion", hit + SHARED_INTERVAL_NS, hit)]
    for timing, hit in (("early", EARLY_HIT_NS), ("late", LATE_HIT_NS))
}

# r8: wake-up at both ends of the stop clock's range
WAKE_TEMPLATE      = os.path.join(HERE, "wake_clock.sp")
WAKE_FIRST_EDGE_NS = 10.0
WAKE_CAPTURE_NS    = 3.0
WAKE_CLOCKS        = {"slow": SLOWEST_PERIOD_NS, "fast": FASTEST_PERIOD_NS}

PERIOD_LINE = re.compile(r"^\.param\s+period\s*=.*$", re.MULTILINE)


class ReviewError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck building
# ---------------------------------------------------------------------------

def timeline(periods, first_edge=None):
    """Stop edges, hit times and samples of periods given as (name, length, hit after the opening edge)."""
    edges = [FIRST_STOP_NS if first_edge is None else first_edge]
    hits = []
    samples = []
    for name, length, hit_after in periods:
        opening = edges[-1]
        edges.append(opening + length)
        interval = None
        if hit_after is not None:
            if not 0 < hit_after < length:
                raise ReviewError(f"the hit of {name} lies outside its period")
            hits.append(opening + hit_after)
            interval = round(length - hit_after, 4)
        samples.append((name, edges[-1] + SAMPLE_AFTER_NS, interval))
    if len(hits) > SIPM_HITS:
        raise ReviewError(f"{len(hits)} hits, the SiPM source holds {SIPM_HITS}")
    return edges, hits, samples


def extend_deck(text, nodes, measures):
    """Adds saved nodes and measures to a deck written by channel_deck."""
    save = "save v(vring) v(valid)"
    end = "rusage time\n"
    if text.count(save) != 1 or text.count(end) != 1:
        raise ReviewError("the channel deck has no single save line and rusage line")
    text = text.replace(save, save + "".join(f" v({node})" for node in nodes))
    return text.replace(end, "\n".join(measures) + "\n" + end)


def crossing(name, node, level, direction, after_ns):
    # preset, so that a crossing that never comes reads -1 instead of an older value
    return [f"let {name} = -1",
            f"meas tran {name} when v({node})={level:.4f} {direction}=1 from={after_ns:.4f}n"]


def step_measures(name, time):
    """vring at an event, its extremes over the window after it and its ripple over the window before."""
    return [f"if {time} > 0",
            f"  let {name}_end = {time} + {STEP_WINDOW_NS}e-9",
            f"  let {name}_pre = {time} - {STEP_WINDOW_NS}e-9",
            f"  meas tran {name}_at find v(vring) at=$&{time}",
            f"  meas tran {name}_high max v(vring) from=$&{time} to=$&{name}_end",
            f"  meas tran {name}_low min v(vring) from=$&{time} to=$&{name}_end",
            f"  meas tran {name}_ripple pp v(vring) from=$&{name}_pre to=$&{time}",
            "end"]


def wake_deck(template, period_ns, header, netlist, stdcells, root=ROOT):
    """The wake deck at one stop period, with the corner's models and cells included."""
    if len(PERIOD_LINE.findall(template)) != 1:
        raise ReviewError("the wake deck has no single .param period line")
    title, _, body = template.partition("\n")
    body = PERIOD_LINE.sub(f".param period = {period_ns:.4f}n", body)
    includes = [f".include {header}", f".include {netlist}", f".include {stdcells}"]
    return "\n".join([title] + includes + [body.replace("$ROOT", root)])


# ---------------------------------------------------------------------------
# Whole-channel decks of several conversions
# ---------------------------------------------------------------------------
# These decks start the switched logic from initial conditions on flip-flop nodes,
# unlike chan.sp, which brings its state in through the pins.

FIRST_STOP_NS = 5.0
SIPM_PHOTONS = 20
THRESHOLD = 4
CORNER_CODE = {"tt": 41, "slow_cold": 59, "fast_hot": 15}
SPICE = ["reg", "gate", "counter", "conversion", "always_on", "slicetimer_ana", "slicetimer"]


def min_gap(edges):
    return min((b - a for a, b in zip(edges, edges[1:])), default=chan.STOP_PERIOD_NS)


def pwl_pulses(edges_ns, high_ns, level):
    points = ["0 0"]
    for edge in edges_ns:
        points += [f"{edge - 0.05:.4f}n 0", f"{edge + 0.05:.4f}n {level}",
                   f"{edge + high_ns - 0.05:.4f}n {level}", f"{edge + high_ns + 0.05:.4f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def channel_deck(title, corner, header, netlist, cosim, stdcells, state, edges, hits, samples):
    """Whole-channel deck: stop edges and hit times in ns, samples as (name, ns, interval or None).

    Each sample prints NAME_code0..11 and NAME_valid, with NAME_interval_ns where an
    interval is given, so chanfit reads it as a conversion.
    """
    code = CORNER_CODE[corner]
    lines = [f"* {title} at {corner}",
             f".include {header}", f".include {netlist}", f".include {stdcells}"]
    lines += [f".include {os.path.join(ROOT, 'spice', name + '.spice')}" for name in SPICE]
    lines += [f".include {os.path.join(ROOT, 'benches', 'sipm.inc')}", ""]

    lines += ["* supplies and static pins",
              "vdd      vdd      0 {vdd}",
              "ibias    0 ibias  10u",
              "vref     vref_src 0 0.40",
              "rref     vref_src vref 20k",
              "vpd      pd       0 0",
              "vrst     rst_n    0 {vdd}",
              "vcalen   cal_en   0 0",
              "vcalst   cal_start 0 0",
              "vbusy    busy     0 {vdd}",
              "vload    load     0 0"]
    for bit, value in enumerate(bits(code, 6)):
        lines.append(f"vwork{bit}   work{bit}    0 {'{vdd}' if value else 0}")
    for bit, value in enumerate(bits(THRESHOLD, 5)):
        lines.append(f"vthr{bit}    thr{bit}     0 {'{vdd}' if value else 0}")

    lines += ["", "* stop clock through 50 ohm",
              f"vstop    stop_src 0 {pwl_pulses(edges, min(chan.STOP_PERIOD_NS / 2, min_gap(edges) / 2), '{vdd}')}",
              "rstop    stop_src stop 50", "",
              "* SiPM hits"]
    starts = " ".join(f"start{'' if k == 0 else k + 1}={hit:.4f}n" for k, hit in enumerate(hits))
    lines += [f"xsipm    sipm_in sipm amp={SIPM_PHOTONS} {starts}", ""]

    pins = ("sipm_in ibias vref rst_n pd thr4 thr3 thr2 thr1 thr0 stop cal_en cal_start busy load "
            "work5 work4 work3 work2 work1 work0 "
            + " ".join(f"code{bit}" for bit in range(11, -1, -1)) + " valid ready cal_done vring vdd 0")
    lines += ["xdut " + pins + " slicetimer", ""]

    # steady state: the switched logic out of reset, idle, trial code selected
    lines += ["* start in the running state with the code selected",
              ".ic v(xdut.xana.xalways.xsync1.net5)={vdd} v(xdut.xana.xalways.xsync2.net5)={vdd}",
              ".ic v(xdut.xana.xconv.xgate.xrun.net5)=0 v(xdut.xana.xconv.xgate.xstopped.net5)=0",
              ".ic v(xdut.xana.xconv.xgate.xstarted.net5)=0",
              f".ic v(vring)={state['vring']:.5f} v(xdut.xana.xreg.gate)={state['gate']:.5f}"
              f" v(xdut.xana.xreg.zero)={state['zero']:.5f}",
              ".ic " + " ".join(f"v(xdut.xana.xconv.d{k})={0.8 * (k % 2):.1f}" for k in range(9)), ""]

    lines.append(f'.model readout_logic d_cosim simulation="ivlng" sim_args=["{cosim}"]')
    end = max(time for _, time, _ in samples) + 1
    control = [".control", "set num_threads=1", "option klu",
               "save v(vring) v(valid)" + "".join(f" v(code{bit})" for bit in range(12)),
               f"tran 50p {end:.3f}n"]
    for name, time, interval in samples:
        if interval is not None:
            control.append(f"echo {name}_interval_ns = {interval}")
        control += [f"meas tran {name}_code{bit} find v(code{bit}) at={time:.4f}n" for bit in range(12)]
        control.append(f"meas tran {name}_valid find v(valid) at={time:.4f}n")
    control.append(f"meas tran vring_span pp v(vring) from={edges[0]:.4f}n to={end:.3f}n")
    control += ["rusage time", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ---------------------------------------------------------------------------
# Reading the logs
# ---------------------------------------------------------------------------

def sample_code(figures, name, vdd):
    """Code and valid of a sample that the channel deck printed as NAME_code0..11 and NAME_valid."""
    code = 0
    for bit in range(chanfit.CODE_BITS):
        if chanfit.pin_level(figures, f"{name}_code{bit}", vdd):
            code |= 1 << bit
    return code, chanfit.pin_level(figures, f"{name}_valid", vdd)


def event_time(figures, name):
    if name not in figures:
        raise ReviewError(f"{name} was not measured")
    if figures[name] <= 0:
        raise ReviewError(f"{name} found no crossing")
    return figures[name]


def vring_step(figures, name):
    """Largest move of vring away from its value at the event, and the ripple before it, in mV."""
    keys = [f"{name}_{part}" for part in ("at", "high", "low", "ripple")]
    missing = [key for key in keys if key not in figures]
    if missing:
        raise ReviewError(f"vring around {name} was not measured: {', '.join(missing)}")
    at, high, low, ripple = (figures[key] for key in keys)
    # the value at the event is interpolated and the extremes are not, so they may cross by a hair
    if not low - INTERPOLATION_V <= at <= high + INTERPOLATION_V or ripple < 0:
        raise ReviewError(f"vring around {name} is inconsistent")
    return 1e3 * max(high - at, at - low, 0.0), 1e3 * ripple


def deck_errors(text):
    """ngspice errors other than a failed measure, which the figures' checks catch."""
    return [line.strip() for line in text.splitlines()
            if "error" in line.lower() and not line.lstrip().startswith("Error: measure")]


def wake_figures(figures):
    """wake.sp's figures from one wake run; the time of ready as its stop edge after release."""
    for name in ("settled_ns", "ready_ns", "ready_margin_ns", "release_ns"):
        if name not in figures:
            raise ReviewError(f"the wake run did not print {name}")
    if figures["ready_ns"] <= 0:
        raise ReviewError("ready never rose")
    result = {name: figures[name] for name in ("settled_ns", "ready_ns", "ready_margin_ns")}
    if figures.get("valid_ns", -1) > 0 and "wake_ns" in figures:
        result["valid_ns"] = figures["valid_ns"]
        result["wake_ns"] = figures["wake_ns"]
    return result


def ready_edge(ready_ns, release_ns, period_ns):
    """Index of the stop edge whose capture raised ready, the edge just before release being 0."""
    first_edge_after = WAKE_FIRST_EDGE_NS - release_ns
    return round((ready_ns - first_edge_after - WAKE_CAPTURE_NS) / period_ns)


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def run_decks(folder, names):
    """Runs NAME.sp in parallel, one thread each; the text and CPU seconds of each log."""
    runs = []
    for name in names:
        log = open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8")
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        runs.append((name, process, log))
    results = {}
    failed = []
    for name, process, log in runs:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        with open(log.name, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        results[name] = (text, usage.ru_utime + usage.ru_stime)
        errors = deck_errors(text)
        if process.returncode != 0 or errors:
            failed.append(f"{name} ({errors[0] if errors else f'exit {process.returncode}'})")
    if failed:
        raise ReviewError(f"ngspice failed: {'; '.join(failed)}, see the logs in {folder}")
    return results


class Run:
    """The corner and files of one signoff run."""

    def __init__(self, environ, cosim):
        try:
            self.folder = environ["SIGNOFF_DIR"]
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
        except KeyError as error:
            raise ReviewError(f"{error.args[0]} is not set") from error
        if self.corner not in CORNER_CODE:
            raise ReviewError(f"no ring-supply code for corner {self.corner}")
        self.cosim = cosim
        self.stdcells = os.path.join(environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                                     "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
        for path in (cosim, self.stdcells):
            if not os.path.isfile(path):
                raise ReviewError(f"{path} does not exist")
        self.cpu = {}

    def write(self, name, text):
        with open(os.path.join(self.folder, f"{name}.sp"), "w", encoding="utf-8") as handle:
            handle.write(text)

    def run(self, names):
        results = run_decks(self.folder, names)
        self.cpu.update({name: cpu for name, (_, cpu) in results.items()})
        return {name: chanfit.read_figures(text) for name, (text, _) in results.items()}

    def settle(self):
        """The regulator's running state, settled in chan's decks one after the other."""
        with open(os.path.join(HERE, "chan_settle.sp"), encoding="utf-8") as handle:
            self.write("settle", chan.assemble(handle.read(), "* review settle", self.header,
                                               self.netlist, None, {}))
        text, self.cpu["settle"] = run_decks(self.folder, ["settle"])["settle"]
        return chan.settled_state(text)

    def channel(self, name, edges, hits, samples, state):
        return channel_deck(name, self.corner, self.header, self.netlist, self.cosim,
                                 self.stdcells, state, edges, hits, samples)

    def cpu_lines(self):
        return [f"{name}_cpu_s = {seconds:.1f}" for name, seconds in self.cpu.items()]


# ---------------------------------------------------------------------------
# Scenarios
# ---------------------------------------------------------------------------

def r1(run):
    """57 and 60 ns at a 70 ns stop period, a dead-time hit, an overflow and an empty period."""
    state = run.settle()
    level = run.vdd / 2
    dead_edge = None
    for deck, periods in R1_DECKS.items():
        edges, hits, samples = timeline(periods)
        measures = []
        for k, (name, _, hit_after) in enumerate(periods):
            if name == "dead":
                dead_edge = edges[k]
                measures += crossing("dead_hit_s", "xdut.xana.hit", level, "rise",
                                     dead_edge + hit_after)
                measures += crossing("dead_rearm_s", "xdut.xana.xconv.xgate.stopped", level, "fall",
                                     dead_edge)
        text = run.channel(f"review {deck}", edges, hits, samples, state)
        run.write(deck, extend_deck(text, ["xdut.xana.hit", "xdut.xana.xconv.xgate.stopped"], measures))
    figures = run.run(list(R1_DECKS))

    lines = []
    codes = {}
    failures = 0
    for deck, periods in R1_DECKS.items():
        for name, _, _ in periods:
            code, valid = sample_code(figures[deck], name, run.vdd)
            codes[name] = code
            lines += [f"{name}_code = {code}", f"{name}_valid = {int(valid)}"]
            failures += valid != R1_VALID[name]
    if codes["range60"] <= codes["range57"]:
        raise ReviewError("the 60 ns code is not above the 57 ns code")
    lines.append(f"lsb_57_60_ps = {3000.0 / (codes['range60'] - codes['range57']):.3f}")

    dead_hit = event_time(figures["r1_range"], "dead_hit_s") * 1e9 - dead_edge
    dead_rearm = event_time(figures["r1_range"], "dead_rearm_s") * 1e9 - dead_edge
    failures += dead_hit >= dead_rearm
    lines += [f"dead_hit_ns = {dead_hit:.3f}", f"dead_rearm_ns = {dead_rearm:.3f}",
              f"failures = {failures}"]
    return lines + span_lines(figures, state) + run.cpu_lines()


def r3(run):
    """Four conversions of one interval, and vring around every hit and stop edge."""
    state = run.settle()
    level = run.vdd / 2
    events = {}
    for deck, periods in R3_DECKS.items():
        edges, hits, samples = timeline(periods)
        measures = []
        names = []
        for k, hit in enumerate(hits, start=1):
            names.append(f"{deck}_hit{k}")
            measures += crossing(f"{names[-1]}_s", "xdut.xana.run", level, "rise", hit)
            measures += step_measures(names[-1], f"{names[-1]}_s")
        for k, edge in enumerate(edges[1:], start=1):
            names.append(f"{deck}_stop{k}")
            measures.append(f"let {names[-1]}_s = {edge:.4f}e-9")
            measures += step_measures(names[-1], f"{names[-1]}_s")
        events[deck] = names
        text = run.channel(f"review {deck}", edges, hits, samples, state)
        run.write(deck, extend_deck(text, ["xdut.xana.run"], measures))
    figures = run.run(list(R3_DECKS))

    lines = []
    codes = []
    for deck, periods in R3_DECKS.items():
        for name, _, hit_after in periods:
            code, valid = sample_code(figures[deck], name, run.vdd)
            lines.append(f"{name}_valid = {int(valid)}")
            if hit_after is not None:
                codes.append(code)
                lines.append(f"{name}_code = {code}")
    lines.append(f"code_spread_lsb = {max(codes) - min(codes)}")

    steps = {"hit": [], "stop": []}
    ripples = []
    for deck, names in events.items():
        for name in names:
            if "_hit" in name:
                event_time(figures[deck], f"{name}_s")
            step, ripple = vring_step(figures[deck], name)
            steps["hit" if "_hit" in name else "stop"].append(step)
            ripples.append(ripple)
            lines.append(f"{name}_step_mv = {step:.4f}")
    lines += [f"vring_step_hit_mv = {max(steps['hit']):.4f}",
              f"vring_step_stop_mv = {max(steps['stop']):.4f}",
              f"vring_step_mv = {max(steps['hit'] + steps['stop']):.4f}",
              f"vring_ripple_mv = {max(ripples):.4f}"]
    return lines + span_lines(figures, state) + run.cpu_lines()


def r8(run):
    """Wake-up with pd released just after a stop edge, at the slowest and fastest stop clock."""
    with open(WAKE_TEMPLATE, encoding="utf-8") as handle:
        template = handle.read()
    names = []
    for clock, period in WAKE_CLOCKS.items():
        names.append(f"wake_{clock}")
        run.write(names[-1], wake_deck(template, period, run.header, run.netlist, run.stdcells))
    figures = run.run(names)

    lines = []
    margins = []
    wakes = []
    for clock, period in WAKE_CLOCKS.items():
        raw = figures[f"wake_{clock}"]
        result = wake_figures(raw)
        lines.append(f"{clock}_period_ns = {period:.3f}")
        lines += [f"{clock}_{name} = {value:.2f}" for name, value in result.items()]
        lines.append(f"{clock}_ready_edge = {ready_edge(result['ready_ns'], raw['release_ns'], period)}")
        margins.append(result["ready_margin_ns"])
        wakes.append(result.get("wake_ns"))
    lines.append(f"ready_margin_ns = {min(margins):.2f}")
    if None in wakes:
        print("\n".join(lines + run.cpu_lines()))
        raise ReviewError("valid never rose in a wake run, so wake_ns is not known")
    lines.append(f"wake_ns = {max(wakes):.2f}")
    return lines + run.cpu_lines()


def span_lines(figures, state):
    spans = [deck_figures.get("vring_span") for deck_figures in figures.values()]
    if None in spans:
        raise ReviewError("a deck did not print vring_span")
    return [f"settled_vring = {state['vring']:.5f}", f"vring_span_mv = {1e3 * max(spans):.3f}"]


SCENARIOS = {"r1": r1, "r3": r3, "r8": r8}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scenario", choices=sorted(SCENARIOS))
    parser.add_argument("--cosim", default=None,
                        help="readout for d_cosim (default: build/rtl/readout_ready1.vvp)")
    args = parser.parse_args(argv)
    cosim = args.cosim or os.path.join(ROOT, "build", "rtl", "readout_ready1.vvp")
    try:
        run = Run(os.environ, cosim)
        lines = SCENARIOS[args.scenario](run)
    except (ReviewError, chanfit.FitError) as error:
        print(f"review: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
