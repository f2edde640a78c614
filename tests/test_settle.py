import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests.helpers import figures

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

EVENT_S = 20e-6
STEP_S = 10e-9


def run_settle(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "tilref.settle"], cwd=PROJECT, env=environment,
        capture_output=True, text=True, timeout=60)


def exponential(time, final, tau):
    return np.where(time > EVENT_S, final * (1 - np.exp(-(time - EVENT_S) / tau)), 0.0)


def write_case(folder, sink, source, op_sink=1e-5, op_source=-1.2e-5, stop=140e-6):
    time = np.arange(0, stop + STEP_S / 2, STEP_S)
    (folder / "startup.txt").write_text(
        f"event_s {EVENT_S:g}\nop_sink_a {op_sink:g}\nop_source_a {op_source:g}\n")
    table = np.column_stack([time, sink(time), time, source(time)])
    np.savetxt(folder / "startup_wave.txt", table, fmt="%.10e")


def good_sink(time):
    return exponential(time, 1e-5, 5e-6)


def good_source(time):
    return exponential(time, -1.2e-5, 2e-6)


class SettleScript(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def assertRefused(self, pattern=None):
        result = run_settle(self.folder)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("settle_us", result.stdout)
        if pattern:
            self.assertIn(pattern, result.stderr)

    def test_exponential_known_answer(self):
        write_case(self.folder, good_sink, good_source)
        result = run_settle(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["sink_settle_us"], 5 * math.log(100), delta=0.02)
        self.assertAlmostEqual(values["source_settle_us"], 2 * math.log(100), delta=0.02)

    def test_ringing_case_file(self):
        result = run_settle(CASES / "settle_ringing")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["sink_settle_us"], 25.0, places=3)
        self.assertAlmostEqual(values["source_settle_us"], 18.0, places=3)

    def test_stuck_at_3_ua(self):
        write_case(self.folder, lambda time: exponential(time, 3e-6, 5e-6),
                   good_source, op_sink=3e-6)
        self.assertRefused("sink operating point")

    def test_never_started(self):
        write_case(self.folder, lambda time: np.zeros_like(time),
                   lambda time: np.zeros_like(time))
        self.assertRefused("end of the record")

    def test_dead_operating_point(self):
        write_case(self.folder, good_sink, lambda time: np.zeros_like(time),
                   op_source=0.0)
        self.assertRefused("source operating point")

    def test_settled_away_from_the_operating_point(self):
        write_case(self.folder, good_sink,
                   lambda time: exponential(time, -1.25e-5, 2e-6))
        self.assertRefused("source")

    def test_short_record(self):
        write_case(self.folder, good_sink, good_source, stop=EVENT_S + 45e-6)
        self.assertRefused("short of 50 us")

    def test_missing_files(self):
        write_case(self.folder, good_sink, good_source)
        for name in ("startup.txt", "startup_wave.txt"):
            with self.subTest(name):
                (self.folder / name).rename(self.folder / "aside")
                self.assertRefused(f"{name} is missing")
                (self.folder / "aside").rename(self.folder / name)

    def test_garbled_summary(self):
        write_case(self.folder, good_sink, good_source)
        summary = self.folder / "startup.txt"
        for text in ("event_s 2e-05\nop_sink_a 1e-05\n",
                     "event_s 2e-05\nop_sink_a abc\nop_source_a 1e-05\n",
                     "event_s nan\nop_sink_a 1e-05\nop_source_a 1e-05\n",
                     "event_s 2e-05 s\nop_sink_a 1e-05\nop_source_a 1e-05\n",
                     "event_s 2e-05\nevent_s 3e-05\nop_sink_a 1e-05\nop_source_a 1e-05\n",
                     ""):
            with self.subTest(text=text):
                summary.write_text(text)
                self.assertRefused("startup.txt")

    def test_garbled_wave(self):
        write_case(self.folder, good_sink, good_source)
        wave = self.folder / "startup_wave.txt"
        table = np.loadtxt(wave)
        unsorted = table.copy()
        unsorted[[100, 200]] = unsorted[[200, 100]]
        with_nan = table.copy()
        with_nan[500, 1] = math.nan
        shifted = table.copy()
        shifted[:, 2] += 1e-9
        for name, rows in (("three columns", table[:, :3]), ("unsorted", unsorted),
                           ("nan", with_nan), ("two time bases", shifted),
                           ("one row", table[:1])):
            with self.subTest(name):
                np.savetxt(wave, rows, fmt="%.10e")
                self.assertRefused("startup_wave.txt")
        with self.subTest("text"):
            wave.write_text("time isnk time isrc\n0 1 0 1\n")
            self.assertRefused("startup_wave.txt")


if __name__ == "__main__":
    unittest.main()
