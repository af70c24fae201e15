# ---------------------------------------------------------------------------
# test_chan.py    known answers for the whole-channel bench's judgement
# ---------------------------------------------------------------------------

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import chan  # noqa: E402
import chanfit  # noqa: E402
from test_chanfit import deck_log, VDD  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def figures(text):
    return dict(line.split(" = ") for line in text)


class Judge(unittest.TestCase):

    def conversions(self, top_code=1140, top_valid=True, bend=0):
        points = [(t, 20 * t + (bend if t == 23 else 0), True) for t in chan.INTERVALS_NS]
        return points + [(chan.RANGE_NS, top_code, top_valid)]

    def test_known_answer(self):
        result = figures(chan.judge(deck_log(self.conversions(bend=3)), VDD))
        self.assertEqual(result["max_error_lsb"], "3.0000")
        self.assertEqual(result["lsb_ps"], "50.000")
        self.assertEqual(result["range_valid"], "1")
        self.assertEqual(result["range_error_lsb"], "0.0000")

    def test_range_conversion_off_line(self):
        result = figures(chan.judge(deck_log(self.conversions(top_code=1150)), VDD))
        self.assertEqual(result["range_error_lsb"], "10.0000")
        self.assertEqual(result["max_error_lsb"], "0.0000")

    def test_range_conversion_invalid(self):
        result = figures(chan.judge(deck_log(self.conversions(top_valid=False)), VDD))
        self.assertEqual(result["range_valid"], "0")

    def test_missing_range_conversion_fails(self):
        with self.assertRaises(chanfit.FitError):
            chan.judge(deck_log(self.conversions()[:-1]), VDD)

    def test_invalid_spec_conversion_fails(self):
        points = self.conversions()
        points[4] = (points[4][0], points[4][1], False)
        with self.assertRaises(chanfit.FitError):
            chan.judge(deck_log(points), VDD)


class Deck(unittest.TestCase):

    TEMPLATE = "\n".join(["chan bench", ".param interval = 30n", ".param hit = 20n",
                          ".param vring_settled = 0.85 gate_settled = 0.30 zero_settled = 0.30",
                          ".param vring_offset = 0", ".param zero_offset = 0",
                          ".include $ROOT/spice/reg.spice", ".end"])

    def test_parameters_and_includes(self):
        state = {"vring": 0.7767938, "gate": 0.5997272, "zero": 0.6057141}
        text = chan.assemble(self.TEMPLATE, "* chan 9 ns", "h.sp", "n.sp", "s.sp",
                             chan.conversion_params(9, state))
        lines = text.splitlines()
        self.assertEqual(lines[:4], ["* chan 9 ns", ".include h.sp", ".include n.sp", ".include s.sp"])
        self.assertIn(".param interval = 9n", lines)
        self.assertIn(".param vring_settled = 0.776794 gate_settled = 0.599727 zero_settled = 0.605714",
                      lines)
        self.assertIn(".param vring_offset = 0.0000000", lines)
        self.assertIn(f".include {chan.ROOT}/spice/reg.spice", lines)
        self.assertNotIn("chan bench", text)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(chan.RunError):
            chan.assemble(self.TEMPLATE, "* t", "h", "n", None, {"period": "5n"})

    def test_bench_deck_has_each_parameter_once(self):
        with open(os.path.join(chan.HERE, "chan.sp"), encoding="utf-8") as handle:
            text = chan.assemble(handle.read(), "* t", "h", "n", "s",
                                 chan.conversion_params(57, {"vring": 0.8, "gate": 0.5, "zero": 0.5}))
        self.assertIn(".param interval = 57n", text)

    def test_hit_times(self):
        self.assertAlmostEqual(chan.hit_time(2), 21.2)
        self.assertAlmostEqual(chan.hit_time(9), 20.0)
        self.assertAlmostEqual(chan.hit_time(50), 20.0)
        # the range conversion: 6.66 ns after the empty conversion's edge at 3.2 ns
        self.assertAlmostEqual(chan.hit_time(chan.RANGE_NS), 9.862, places=3)
        params = chan.conversion_params(2, {"vring": 0.8, "gate": 0.5, "zero": 0.5})
        self.assertEqual(params["hit"], "21.200n")

    def test_conversion_names(self):
        self.assertEqual(chan.conversion_name(2), "c1")
        self.assertEqual(chan.conversion_name(50), "c8")
        self.assertEqual(chan.conversion_name(chan.RANGE_NS), "c9")


class Inputs(unittest.TestCase):

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            present = os.path.join(folder, "cells.spice")
            open(present, "w", encoding="utf-8").close()
            chan.require_files(present)
            missing = os.path.join(folder, "readout.vvp")
            with self.assertRaisesRegex(chan.RunError, "readout.vvp does not exist"):
                chan.require_files(present, missing)

    def test_stdcells_under_pdk_root(self):
        old = os.environ.get("PDK_ROOT")
        os.environ["PDK_ROOT"] = "/kits"
        try:
            self.assertEqual(chan.stdcells_path(),
                             "/kits/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        finally:
            if old is None:
                del os.environ["PDK_ROOT"]
            else:
                os.environ["PDK_ROOT"] = old


class Nodesets(unittest.TestCase):

    TEMPLATE = ".ic v(vring)={vring_settled} v(xdut.xana.xreg.gate)={gate_settled}\n.end\n"
    WRITTEN = ("* Intermediate Transient Solution\n* Circuit: t\n"
               ".ic v(vring) = 0.742139\n.ic v(xdut.xana.xreg.gate) = 0.913\n"
               ".ic v(xdut.xana.vcode0) = 5.04e-06\n.ic v(xdut.xana.n3) = 1.32\n")

    def test_known_answer(self):
        lines = chan.nodesets(self.WRITTEN, self.TEMPLATE)
        self.assertEqual(lines, [".nodeset v(xdut.xana.vcode0)=5.04e-06", ".nodeset v(xdut.xana.n3)=1.32"])

    def test_bench_deck_holds_its_supply(self):
        with open(os.path.join(chan.HERE, "chan.sp"), encoding="utf-8") as handle:
            lines = chan.nodesets(self.WRITTEN, handle.read())
        self.assertEqual(lines, [".nodeset v(xdut.xana.n3)=1.32"])

    def test_garbled_line_fails(self):
        for line in (".ic v(xdut.xana.n3) = 1.3.2", ".ic v(xdut.xana.n3)", "v(n3) = 1"):
            with self.assertRaises(chan.RunError):
                chan.nodesets(self.WRITTEN + line + "\n", self.TEMPLATE)

    def test_empty_fails(self):
        with self.assertRaises(chan.RunError):
            chan.nodesets("* Circuit: t\n", self.TEMPLATE)

    def test_extra_lines_in_deck(self):
        text = chan.assemble(Deck.TEMPLATE, "* t", "h", "n", None, {}, [".nodeset v(a)=1.0"])
        self.assertEqual(text.splitlines()[3], ".nodeset v(a)=1.0")


class Collate(unittest.TestCase):

    def run_log(self, interval, code, valid=True):
        lines = [f"interval_ns = {interval}"]
        lines += [f"code{bit}               =  {VDD if code >> bit & 1 else 0.0:.6e}"
                  for bit in range(chanfit.CODE_BITS)]
        lines += [f"valid = {VDD if valid else 0.0}", "vring_span = 1.0e-04"]
        return "\n".join(lines)

    def test_known_answer_through_judge(self):
        texts = [(t, self.run_log(t, 20 * t + (3 if t == 23 else 0))) for t in chan.INTERVALS_NS]
        texts.append((chan.RANGE_NS, self.run_log(chan.RANGE_NS, 20 * chan.RANGE_NS)))
        result = figures(chan.judge(chan.collate(texts), VDD))
        self.assertEqual(result["max_error_lsb"], "3.0000")
        self.assertEqual(result["lsb_ps"], "50.000")
        self.assertEqual(result["code_4"], "463")

    def test_wrong_interval_fails(self):
        with self.assertRaises(chanfit.FitError):
            chan.collate([(9, self.run_log(16, 320))])


class Supply(unittest.TestCase):

    STATE = {"vring": 0.7775, "gate": 0.6, "zero": 0.55, "span": 1e-5}
    OFFSETS = {"vring": -0.0023, "zero": 0.004}
    CHECK = "vring_check = 0.7798\ngate_check = 0.62\nzero_check = 0.549\n"

    def test_offsets_known_answer(self):
        offsets = chan.start_offsets(self.CHECK, self.STATE)
        self.assertEqual(set(offsets), {"vring", "zero"})
        self.assertAlmostEqual(offsets["vring"], -0.0023)
        self.assertAlmostEqual(offsets["zero"], 0.001)

    def test_offsets_refined_from_earlier_ones(self):
        offsets = chan.start_offsets(self.CHECK, self.STATE, {"vring": -0.001, "zero": -0.01})
        self.assertAlmostEqual(offsets["vring"], -0.0033)
        self.assertAlmostEqual(offsets["zero"], -0.009)

    def test_offset_params(self):
        params = chan.conversion_params(9, self.STATE, self.OFFSETS)
        self.assertEqual(params["zero_offset"], "0.0040000")
        self.assertEqual(params["vring_offset"], "-0.0023000")
        self.assertNotIn("gate_offset", params)
        self.assertEqual(chan.conversion_params(9, self.STATE)["zero_offset"], "0.0000000")

    def test_offset_missing_fails(self):
        for missing in ("vring_check", "zero_check"):
            text = "\n".join(line for line in self.CHECK.splitlines() if not line.startswith(missing))
            with self.assertRaises(chanfit.FitError):
                chan.start_offsets(text, self.STATE)

    def test_worst_either_order(self):
        low = ("vring_start = 0.7774\nvring_check = 0.7771\ngate_check = 0.603\nvring_hit = 0.7770\n"
               "vring_span = 2e-4\n")
        high = ("vring_start = 0.7778\nvring_check = 0.7777\ngate_check = 0.598\nvring_hit = 0.7776\n"
                "vring_span = 5e-4\n")
        for texts in ([low, high], [high, low]):
            result = figures(chan.supply_lines(texts, self.STATE, self.OFFSETS))
            self.assertEqual(result["start_error_mv"], "0.300")
            self.assertEqual(result["check_error_mv"], "-0.400")
            self.assertEqual(result["gate_check_error_mv"], "3.000")
            self.assertEqual(result["hit_error_mv"], "-0.500")
            self.assertEqual(result["vring_span_mv"], "0.500")
            self.assertEqual(result["vring_offset_mv"], "-2.300")
            self.assertEqual(result["zero_offset_mv"], "4.000")

    def test_missing_figure_fails(self):
        with self.assertRaises(chanfit.FitError):
            chan.supply_lines(["vring_start = 0.7774\nvring_span = 2e-4\n"], self.STATE, self.OFFSETS)


class Failure(unittest.TestCase):

    def test_gmin_warning_passes(self):
        self.assertIsNone(chan.failed("Warning: singular matrix:  check node xdut.xana.xreg.tap\n", 0))

    def test_exit_status(self):
        self.assertIsNotNone(chan.failed("No. of Data Rows : 12\n", 1))
        self.assertIsNone(chan.failed("No. of Data Rows : 12\n", 0))

    def test_stop_condition_is_not_a_failure(self):
        stopped = ("1 : condition met: stop  when v(valid) > 0.8\ndoAnalyses: pause requested\n"
                   "tran simulation interrupted\n")
        self.assertIsNone(chan.failed(f"Circuit: x\n{stopped}valid_ns = 3\n", 0))
        logged = ("5 : condition met: stop  when v(valid) > 0.8\ndoAnalyses: pause requested\n\n"
                  "tran simulation interrupted\nrelease_ns = 43.48\n")
        self.assertIsNone(chan.failed(f"Circuit: x\n{logged}", 0))
        stale = ("5 : condition met: stop  when v(valid) > 0.8\n"
                 "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
        self.assertIsNone(chan.failed(f"Circuit: x\n{stale}", 0))
        # ngspice numbers the stop after the saves, and a number of two digits loses the space
        numbered = ("10: condition met: stop  when v(valid) > 0.8\n"
                    "doAnalyses: Too many iterations without convergence\ntran simulation interrupted\n")
        self.assertIsNone(chan.failed(f"Circuit: x\n{numbered}", 0))
        self.assertIsNotNone(chan.failed(f"Circuit: x\n{numbered}Error: no such vector\n", 0))
        self.assertIsNotNone(chan.failed("doAnalyses: Too many iterations without convergence\n"
                                         "tran simulation interrupted\n", 0))
        self.assertIsNotNone(chan.failed("Circuit: x\ntran simulation interrupted\n", 0))
        self.assertIsNotNone(chan.failed(f"Circuit: x\n{stopped}Error: no such vector\n", 0))

    def test_transient_operating_point_is_not_a_failure(self):
        steps = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                 "Warning: source stepping failed\nNote: Transient op started\n")
        self.assertIsNone(chan.failed(f"{steps}Note: Transient op finished successfully\nvalid = 1\n", 0))
        self.assertIsNotNone(chan.failed(f"{steps}Error: Transient op failed, timestep too small\n", 0))
        self.assertIsNotNone(chan.failed("Warning: source stepping failed\nvalid = 1\n", 0))

    def test_abort_messages(self):
        for message in ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
                        "tran simulation(s) aborted", "Error: no such vector as v(b).",
                        " meas tran code0 find v(b) at=5n failed!"):
            self.assertIsNotNone(chan.failed(f"Circuit: x\n{message}\n", 0), message)

    def run_case(self, name):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, f"{name}.sp"), folder)
            with contextlib.redirect_stdout(io.StringIO()):
                return chan.run_decks(folder, [name], 1)

    def test_failing_deck_raises(self):
        with self.assertRaises(chan.RunError):
            self.run_case("chan_failing")

    def test_passing_deck_runs(self):
        self.assertIn("current", self.run_case("chan_passing")["chan_passing"])


class Settle(unittest.TestCase):

    LOG = ["settled_vring       =  7.767938e-01 from=  2.000000e-07 to=  3.000000e-07",
           "settled_gate        =  5.997272e-01 from=  2.000000e-07 to=  3.000000e-07",
           "settled_zero        =  6.057141e-01 from=  2.000000e-07 to=  3.000000e-07",
           "settled_span        =  3.809285e-04 from=  2.000000e-07 to=  3.000000e-07"]

    def test_known_answer(self):
        state = chan.settled_state("\n".join(self.LOG))
        self.assertAlmostEqual(state["vring"], 0.7767938)
        self.assertAlmostEqual(state["gate"], 0.5997272)
        self.assertAlmostEqual(state["zero"], 0.6057141)
        self.assertAlmostEqual(state["span"], 3.809285e-4)

    def test_missing_figure_fails(self):
        with self.assertRaises(chanfit.FitError):
            chan.settled_state("\n".join(self.LOG[:1] + self.LOG[2:]))

    def test_supply_out_of_range_fails(self):
        log = [self.LOG[0].replace("7.767938e-01", "1.2e-03")] + self.LOG[1:]
        with self.assertRaises(chanfit.FitError):
            chan.settled_state("\n".join(log))

    def test_garbled_number_fails(self):
        log = [self.LOG[0].replace("7.767938e-01", "7.76x")] + self.LOG[1:]
        with self.assertRaises(chanfit.FitError):
            chan.settled_state("\n".join(log))


if __name__ == "__main__":
    unittest.main()


class Environment(unittest.TestCase):

    ENVIRON = {"SIGNOFF_DIR": "run", "SIGNOFF_VDD": "1.08", "SIGNOFF_HEADER": "h.spice",
               "SIGNOFF_NETLIST": "n.spice"}

    def test_known_run(self):
        self.assertEqual(chan.signoff_run(self.ENVIRON), ("run", 1.08, "h.spice", "n.spice"))

    def test_missing_variable_fails(self):
        for name in self.ENVIRON:
            environ = dict(self.ENVIRON)
            del environ[name]
            with self.assertRaises(chan.RunError):
                chan.signoff_run(environ)

    def test_garbled_supply_fails(self):
        with self.assertRaises(chan.RunError):
            chan.signoff_run(dict(self.ENVIRON, SIGNOFF_VDD="1.0.8"))
