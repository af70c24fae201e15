# ---------------------------------------------------------------------------
# test_noise_split.py    known answers for the noise bench's block split
# ---------------------------------------------------------------------------

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_split  # noqa: E402

# generators: fe 3 mV over two devices, disc 4 mV, a top-level resistor 1 mV,
# total sqrt(26) mV; the device totals are ngspice's own and deliberately off
VECTORS = [
    ("onoise_total_n.xfe.xmgate.nsg13_lv_nmos_idid", 2.0e-3),
    ("inoise_total", 1.0),
    ("onoise_total", math.sqrt(26) * 1e-3),
    ("onoise_total_n.xfe.xmgate.nsg13_lv_nmos", 2.1e-3),
    ("onoise_total_n.xfe.xmgate.nsg13_lv_nmos_flicker", 0.0),
    ("onoise_total_n.xfe.xmgate.nsg13_lv_nmos_flicker", 1.0e-3),
    ("onoise_total_n.xfe.xrload1.nr1", 2.2e-3),
    ("onoise_total_n.xfe.xrload1.nr1_body thermal noise", 2.0e-3),
    ("onoise_total_n.xdisc.xminput.nsg13_lv_nmos", 4.4e-3),
    ("onoise_total_n.xdisc.xminput.nsg13_lv_nmos_idid", 4.0e-3),
    ("onoise_total_rreference", 1.0e-3),
    ("onoise_total_rreference_thermal", 1.0e-3),
]


def raw(vectors):
    lines = ["Title: noise bench", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(vectors)]
    lines.append("Values:")
    lines += [(" 0" if index == 0 else "") + f"\t{value:.9e}" for index, (_, value) in enumerate(vectors)]
    return "\n".join(lines) + "\n"


class ReadRaw(unittest.TestCase):

    def test_names_and_values(self):
        vectors = noise_split.read_raw(raw(VECTORS))
        self.assertEqual([name for name, _ in vectors], [name for name, _ in VECTORS])
        for (_, read), (_, written) in zip(vectors, VECTORS):
            self.assertAlmostEqual(read, written, delta=1e-12)

    def test_garbled_value_fails(self):
        with self.assertRaises(noise_split.SplitError):
            noise_split.read_raw(raw(VECTORS).replace("4.000000000e-03", "4.0e-03 x", 1))

    def test_missing_values_fail(self):
        text = raw(VECTORS)
        with self.assertRaises(noise_split.SplitError):
            noise_split.read_raw(text[:text.index("Values:")])

    def test_two_points_fail(self):
        with self.assertRaises(noise_split.SplitError):
            noise_split.read_raw(raw(VECTORS).replace("No. Points: 1", "No. Points: 2"))

    def test_short_file_fails(self):
        with self.assertRaises(noise_split.SplitError):
            noise_split.read_raw("\n".join(raw(VECTORS).splitlines()[:-3]))


class Split(unittest.TestCase):

    def test_known_answer(self):
        blocks, total, devices = noise_split.split(VECTORS)
        self.assertAlmostEqual(blocks["fe"], 3e-3, delta=1e-12)
        self.assertAlmostEqual(blocks["disc"], 4e-3, delta=1e-12)
        self.assertAlmostEqual(blocks["top"], 1e-3, delta=1e-12)
        self.assertAlmostEqual(total, math.sqrt(26) * 1e-3, delta=1e-12)
        self.assertEqual(sorted(devices), ["n.xdisc.xminput.nsg13_lv_nmos", "n.xfe.xmgate.nsg13_lv_nmos",
                                           "n.xfe.xrload1.nr1", "rreference"])
        self.assertAlmostEqual(devices["n.xfe.xmgate.nsg13_lv_nmos"], math.sqrt(5) * 1e-3, delta=1e-12)

    def test_repeated_generator_counts_twice(self):
        vectors = [item for item in VECTORS if item != ("onoise_total_n.xfe.xmgate.nsg13_lv_nmos_flicker", 0.0)]
        vectors.append(("onoise_total_n.xfe.xmgate.nsg13_lv_nmos_flicker", 1.0e-3))
        vectors = [(name, math.sqrt(27) * 1e-3 if name == "onoise_total" else value) for name, value in vectors]
        blocks, _, devices = noise_split.split(vectors)
        self.assertAlmostEqual(devices["n.xfe.xmgate.nsg13_lv_nmos"], math.sqrt(6) * 1e-3, delta=1e-12)
        self.assertAlmostEqual(blocks["fe"], math.sqrt(10) * 1e-3, delta=1e-12)

    def test_longest_device_owns_generator(self):
        vectors = [("onoise_total", 5e-3),
                   ("onoise_total_n.xfe.xm1", 3e-3), ("onoise_total_n.xfe.xm1_idid", 3e-3),
                   ("onoise_total_n.xfe.xm1_b", 4e-3), ("onoise_total_n.xfe.xm1_b_idid", 4e-3)]
        _, _, devices = noise_split.split(vectors)
        self.assertAlmostEqual(devices["n.xfe.xm1"], 3e-3, delta=1e-12)
        self.assertAlmostEqual(devices["n.xfe.xm1_b"], 4e-3, delta=1e-12)

    def test_either_order(self):
        forward, _, _ = noise_split.split(VECTORS)
        backward, _, _ = noise_split.split(list(reversed(VECTORS)))
        self.assertEqual(forward.keys(), backward.keys())
        for block in forward:
            self.assertAlmostEqual(forward[block], backward[block], delta=1e-12)

    def test_missing_generator_fails(self):
        vectors = [item for item in VECTORS if item[0] != "onoise_total_n.xdisc.xminput.nsg13_lv_nmos_idid"]
        with self.assertRaises(noise_split.SplitError):
            noise_split.split(vectors)

    def test_total_two_per_cent_off_fails(self):
        vectors = [(name, value * 1.02 if name == "onoise_total" else value) for name, value in VECTORS]
        with self.assertRaises(noise_split.SplitError):
            noise_split.split(vectors)

    def test_ownerless_generator_fails(self):
        with self.assertRaises(noise_split.SplitError):
            noise_split.split(VECTORS + [("onoise_total_xstray_thermal", 0.0)])

    def test_missing_total_fails(self):
        with self.assertRaises(noise_split.SplitError):
            noise_split.split([item for item in VECTORS if item[0] != "onoise_total"])

    def test_no_devices_fail(self):
        with self.assertRaises(noise_split.SplitError):
            noise_split.split([("onoise_total", 1e-3), ("inoise_total", 1.0)])

    def test_jitter_at_slope(self):
        blocks, _, _ = noise_split.split(VECTORS)
        shares = noise_split.jitter(blocks, 50.0)
        self.assertAlmostEqual(shares["fe"], 60.0, delta=1e-9)
        self.assertAlmostEqual(shares["disc"], 80.0, delta=1e-9)
        self.assertAlmostEqual(shares["others"], 20.0, delta=1e-9)
        self.assertEqual(shares["bias"], 0.0)

    def test_negative_slope_fails(self):
        with self.assertRaises(noise_split.SplitError):
            noise_split.jitter({"fe": 1e-3}, -5.0)


class Report(unittest.TestCase):

    def empty_folder(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        return folder.name

    def run_folder(self, vectors, log):
        folder = self.empty_folder()
        with open(os.path.join(folder, noise_split.RAW_NAME), "w", encoding="utf-8") as handle:
            handle.write(raw(vectors))
        with open(os.path.join(folder, noise_split.LOG_NAME), "w", encoding="utf-8") as handle:
            handle.write(log)
        return folder

    def test_figures(self):
        folder = self.run_folder(VECTORS, f"stage1_noise_mv = {math.sqrt(26):.6f}\nstage1_slope_mv_ns = 50\n")
        lines = noise_split.report(folder)
        self.assertIn("fe_jitter_ps = 60", lines)
        self.assertIn("disc_jitter_ps = 80", lines)
        self.assertIn("others_jitter_ps = 20", lines)
        self.assertEqual(lines[5:], ["largest device n.xdisc.xminput.nsg13_lv_nmos: 4.000 mV, 80.0 ps",
                                     "largest device n.xfe.xmgate.nsg13_lv_nmos: 2.236 mV, 44.7 ps",
                                     "largest device n.xfe.xrload1.nr1: 2.000 mV, 40.0 ps",
                                     "largest device rreference: 1.000 mV, 20.0 ps"])

    def test_largest_in_either_order(self):
        log = f"stage1_noise_mv = {math.sqrt(26):.6f}\nstage1_slope_mv_ns = 50\n"
        forward = noise_split.report(self.run_folder(VECTORS, log))
        backward = noise_split.report(self.run_folder(list(reversed(VECTORS)), log))
        self.assertEqual(forward, backward)

    def test_other_total_fails(self):
        folder = self.run_folder(VECTORS, "stage1_noise_mv = 7.5\nstage1_slope_mv_ns = 50\n")
        with self.assertRaises(noise_split.SplitError):
            noise_split.report(folder)

    def test_missing_slope_fails(self):
        folder = self.run_folder(VECTORS, f"stage1_noise_mv = {math.sqrt(26):.6f}\n")
        with self.assertRaises(noise_split.SplitError):
            noise_split.report(folder)

    def test_missing_raw_fails(self):
        folder = self.empty_folder()
        self.assertEqual(noise_split.main(["noise_split.py", folder]), 1)


if __name__ == "__main__":
    unittest.main()
