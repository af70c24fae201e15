#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power.py    channel power over one stop period, settled supply
# ---------------------------------------------------------------------------
"""Whole-channel power at transistor level, started from the settled ring supply.

chan_settle.sp settles the regulator with the dummy ring running, and power.sp starts
from that state and averages the supply over one stop period that holds a conversion.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import chan  # noqa: E402
import chanfit  # noqa: E402

CONVERSION_NS = 30.0
START_DELAY_NS = 5.0
STOP_DELAY_NS = 1.0
PARKED_NS = 1.0
VRING_ERROR_V = 0.025
MEASURED = ("supply", "idd", "ibias", "switched", "main_on", "dummy_on", "window_ns",
            "idd_first_dead", "idd_last_dead", "dead_ns", "vring_first", "vring_last")


class PowerError(Exception):
    pass


def judge(figures, state):
    """Figures of the measured stop period, as printed lines.

    The window must hold one conversion, with one of the two rings running at
    every instant and the ring supply near its settled value, or the average is
    not the running channel that the row is stated for."""
    for name in MEASURED:
        if name not in figures:
            raise PowerError(f"the power deck did not print {name}")
    if not 0.5 < figures["supply"] < 2.0 or figures["switched"] < 0.5 * figures["supply"]:
        raise PowerError(f"supply {figures['supply']} V or switched supply {figures['switched']} V "
                         "is out of range")
    if figures["window_ns"] <= 0 or not 0 < figures["dead_ns"] < figures["window_ns"]:
        raise PowerError(f"window of {figures['window_ns']} ns with {figures['dead_ns']} ns of dead time")

    # ngspice counts a source's current into its positive pin. The window's own
    # dead time follows an empty conversion, so the re-park of the conversion's
    # dead time after the window is added.
    dead_ua = (1e6 * (figures["idd_first_dead"] - figures["idd_last_dead"])
               * figures["dead_ns"] / figures["window_ns"])
    vdd_ma = -1e3 * figures["idd"] + 1e-3 * dead_ua
    ibias_ua = 1e6 * figures["ibias"]
    power_mw = figures["supply"] * (vdd_ma + 1e-3 * ibias_ua)
    if vdd_ma <= 0 or ibias_ua <= 0:
        raise PowerError(f"{vdd_ma:.4f} mA from vdd and {ibias_ua:.3f} uA of bias flow into the macro")
    main_ns = figures["window_ns"] * figures["main_on"] / figures["switched"]
    dummy_ns = figures["window_ns"] * figures["dummy_on"] / figures["switched"]
    parked_ns = figures["window_ns"] - main_ns - dummy_ns

    if not CONVERSION_NS - START_DELAY_NS <= main_ns <= CONVERSION_NS + STOP_DELAY_NS:
        raise PowerError(f"the main ring ran {main_ns:.2f} ns in the window, "
                         f"not one conversion of {CONVERSION_NS:.0f} ns")
    if abs(parked_ns) > PARKED_NS:
        raise PowerError(f"the rings' running times miss the window by {parked_ns:.2f} ns")
    errors = {name: figures[name] - state["vring"] for name in ("vring_first", "vring_last")}
    for name, error in errors.items():
        if abs(error) > VRING_ERROR_V:
            raise PowerError(f"{name} is {error * 1e3:.1f} mV from the settled ring supply")

    lines = [f"power_mw = {power_mw:.4f}", f"vdd_ma = {vdd_ma:.4f}", f"dead_ua = {dead_ua:.3f}",
             f"ibias_ua = {ibias_ua:.3f}", f"window_ns = {figures['window_ns']:.3f}",
             f"main_ns = {main_ns:.3f}", f"dummy_ns = {dummy_ns:.3f}", f"parked_ns = {parked_ns:.3f}",
             f"settled_vring = {state['vring']:.5f}"]
    lines += [f"{name}_error_mv = {error * 1e3:.3f}" for name, error in errors.items()]
    return lines


def main():
    try:
        folder, _, header, netlist = chan.signoff_run()
    except chan.RunError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    stdcells = chan.stdcells_path()
    cosim = os.path.join(ROOT, "build", "rtl", "readout_ready1.vvp")
    try:
        chan.require_files(cosim, stdcells)
        with open(os.path.join(HERE, "chan_settle.sp"), encoding="utf-8") as handle:
            settle = chan.assemble(handle.read(), "* power settle", header, netlist, None, {})
        with open(os.path.join(folder, "settle.sp"), "w", encoding="utf-8") as handle:
            handle.write(settle)
        state = chan.settled_state(chan.run_decks(folder, ["settle"], 1)["settle"])

        params = {f"{name}_settled": f"{state[name]:.6f}" for name in chan.SETTLED}
        with open(os.path.join(HERE, "power.sp"), encoding="utf-8") as handle:
            deck = chan.assemble(handle.read(), "* power", header, netlist, stdcells, params)
        with open(os.path.join(folder, "power.sp"), "w", encoding="utf-8") as handle:
            handle.write(deck)
        text = chan.run_decks(folder, ["power"], 1)["power"]
        lines = judge(chanfit.read_figures(text), state)
    except (OSError, chan.RunError, chanfit.FitError, PowerError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
