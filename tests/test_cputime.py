# ---------------------------------------------------------------------------
# test_cputime.py    known answers for the CPU time report
# ---------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cputime  # noqa: E402


def write(folder, path, text):
    os.makedirs(os.path.join(folder, os.path.dirname(path)), exist_ok=True)
    with open(os.path.join(folder, path), "w", encoding="utf-8") as handle:
        handle.write(text)


class DeckTimes(unittest.TestCase):

    def test_plain_deck(self):
        self.assertEqual(cputime.deck_times("x\nTotal analysis time (seconds) = 88.5675\n"),
                         [("deck", 88.5675)])

    def test_parts_of_a_command_bench(self):
        text = "part1: Total analysis time (seconds) = 575.5\npart2: Total analysis time (seconds) = 615.5\n"
        self.assertEqual(cputime.deck_times(text), [("part1", 575.5), ("part2", 615.5)])

    def test_garbled_line_fails(self):
        with self.assertRaises(cputime.CpuTimeError):
            cputime.deck_times("Total analysis time (seconds) = lots\n")


class Report(unittest.TestCase):

    def test_longest_deck_either_order(self):
        for first, second in ((100.0, 700.0), (700.0, 100.0)):
            with tempfile.TemporaryDirectory() as folder:
                write(folder, "spec/chan/tt/command.log",
                      f"a: Total analysis time (seconds) = {first}\nb: Total analysis time (seconds) = {second}\n")
                line = cputime.report(folder)[0]
                self.assertIn("800.0 s in 2 deck(s)", line)
                self.assertIn("longest " + ("b" if second > first else "a") + " 700.0 s", line)

    def test_summary_total_and_longest_either_order(self):
        for first, second in ((120.0, 1500.0), (1500.0, 120.0)):
            with tempfile.TemporaryDirectory() as folder:
                write(folder, "slicetimer/spec/chan/tt/command.log",
                      f"c1: Total analysis time (seconds) = {first}\n")
                write(folder, "slicetimer/spec/wake/tt/command.log",
                      f"wake: Total analysis time (seconds) = {second}\n")
                line = cputime.summary([os.path.join(folder, "slicetimer")])
                self.assertIn("27.0 min in 2 deck(s)", line)
                longest = "wake/tt/wake" if second > first else "chan/tt/c1"
                self.assertIn(f"longest slicetimer/{longest} 25.0 min", line)

    def test_summary_without_decks_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "spec/loop/tt/run.log", "no time here\n")
            with self.assertRaises(cputime.CpuTimeError):
                cputime.summary([folder])

    def test_run_without_time_is_reported(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "spec/loop/tt/run.log", "no time here\n")
            self.assertIn("no CPU time", cputime.report(folder)[0])

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(cputime.CpuTimeError):
                cputime.report(os.path.join(folder, "nothing"))


if __name__ == "__main__":
    unittest.main()
