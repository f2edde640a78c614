import math
import unittest
from pathlib import Path

import numpy as np

from tests.helpers import FolderTest, figures, run_post

CASES = Path(__file__).resolve().parent / "cases"

EVENT_S = 20e-6
STEP_S = 10e-9


def run_settle(folder):
    return run_post("tilref.settle", folder)


def exponential(time, final, tau):
    return np.where(time > EVENT_S, final * (1 - np.exp(-(time - EVENT_S) / tau)), 0.0)


OP_R3_V = 0.05
SUPPLY_V = 1.8


def pulse(time, rise, fall, edge=0.2e-6, high=SUPPLY_V):
    """detb high from rise to fall, with linear edges centred on both."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - time) / edge + 0.5, 0, 1)
    return high * np.minimum(up, down)


def good_detb(time):
    return pulse(time, EVENT_S + 1e-6, EVENT_S + 5e-6)


def r3_ramp(time):
    """Drop on R3 rising 10 mV per us after the event, to its running value."""
    return np.clip((time - EVENT_S) * 1e4, 0, None)


def steady_supply(time):
    return np.full_like(time, SUPPLY_V)


def write_case(folder, sink, source, op_sink=1e-5, op_source=-1.2e-5, stop=140e-6,
               detb=good_detb, r3=r3_ramp, supply=steady_supply, op_r3=OP_R3_V):
    time = np.arange(0, stop + STEP_S / 2, STEP_S)
    (folder / "startup.txt").write_text(
        f"event_s {EVENT_S:g}\nop_sink_a {op_sink:g}\nop_source_a {op_source:g}\n"
        f"op_r3_v {op_r3:g}\n")
    table = np.column_stack([time, sink(time), time, source(time)])
    np.savetxt(folder / "startup_wave.txt", table, fmt="%.10e")
    release = np.column_stack([time, detb(time), time, r3(time), time, supply(time)])
    np.savetxt(folder / "release_wave.txt", release, fmt="%.10e")


def release_line(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("release_i1_pct")]
    if len(lines) != 1:
        raise AssertionError(f"expected one release line in {stdout!r}")
    return lines[0]


def good_sink(time):
    return exponential(time, 1e-5, 5e-6)


def good_source(time):
    return exponential(time, -1.2e-5, 2e-6)


BRANCH_OUTPUTS = ("sink1", "source1", "sink2", "source2", "sink3", "source3")


def add_branches(folder, slow, tau=3e-6, slow_tau=7e-6, disabled=None, idle=None):
    """Branch outputs settling with tau, the one named slow with slow_tau.

    With disabled, the summary names that branch (0 for none), and its outputs
    carry idle[name](time), with an operating point of 10 pA.
    """
    time = np.loadtxt(folder / "startup_wave.txt")[:, 0]
    columns = [np.loadtxt(folder / "startup_wave.txt")]
    with open(folder / "startup.txt", "a") as summary:
        if disabled is not None:
            summary.write(f"disabled {disabled}\n")
        for name in BRANCH_OUTPUTS:
            if disabled and name in (f"sink{disabled}", f"source{disabled}"):
                summary.write(f"op_{name}_a 1e-11\n")
                current = idle[name](time)
            else:
                summary.write(f"op_{name}_a 1e-05\n")
                current = exponential(time, 1e-5, slow_tau if name == slow else tau)
            columns.append(np.column_stack([time, current]))
    np.savetxt(folder / "startup_wave.txt", np.hstack(columns), fmt="%.10e")


def leak(level, bump=0.0, at=EVENT_S + 10e-6):
    """level after the event, with a triangular bump of bump at at, and 0.5 uA before."""
    def current(time):
        shape = np.clip(1 - np.abs(time - at) / 1e-6, 0, None)
        return np.where(time < EVENT_S, 5e-7, level + bump * shape)
    return current


class SettleScript(FolderTest):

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

    def test_branches_known_answer(self):
        # the slowest branch output counts, wherever it stands in the wave
        for slow in ("sink1", "source3"):
            with self.subTest(slow=slow):
                write_case(self.folder, good_sink, good_source)
                add_branches(self.folder, slow)
                result = run_settle(self.folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                values = figures(result.stdout)
                self.assertAlmostEqual(values["branch_settle_us"], 7 * math.log(100), delta=0.02)
                self.assertAlmostEqual(values["sink_settle_us"], 5 * math.log(100), delta=0.02)

    def test_enabled_outputs_known_answer(self):
        # the slowest of all eight outputs, a branch or a main output
        write_case(self.folder, good_sink, good_source)
        add_branches(self.folder, "source2")
        values = figures(run_settle(self.folder).stdout)
        self.assertAlmostEqual(values["enabled_settle_us"], 7 * math.log(100), delta=0.02)
        self.assertNotIn("disabled_na", values)

        write_case(self.folder, lambda time: exponential(time, 1e-5, 9e-6), good_source)
        add_branches(self.folder, "source2")
        values = figures(run_settle(self.folder).stdout)
        self.assertAlmostEqual(values["enabled_settle_us"], 9 * math.log(100), delta=0.02)
        self.assertAlmostEqual(values["branch_settle_us"], 7 * math.log(100), delta=0.02)

    def test_disabled_branch_known_answer(self):
        # The disabled branch never settles and has no operating point to check, so it
        # is left out of the settling; the slow output is in another branch. Its
        # settled current is the larger level at the end of the record, its peak
        # after the event the bump, and the 0.5 uA before the event counts in neither.
        cases = (
            (2, "sink3", {"sink2": leak(4e-9, 8e-9), "source2": leak(7e-9)}, 7.0, 12.0),
            (2, "sink1", {"sink2": leak(7e-9), "source2": leak(3e-9, 12e-9)}, 7.0, 15.0),
            (1, "source3", {"sink1": leak(2e-9), "source1": leak(9e-9)}, 9.0, 9.0),
            (3, "sink2", {"sink3": leak(6e-9, 0.5e-9), "source3": leak(1e-9)}, 6.0, 6.5),
        )
        for disabled, slow, idle, expected, peak in cases:
            with self.subTest(disabled=disabled, slow=slow):
                write_case(self.folder, good_sink, good_source)
                add_branches(self.folder, slow, disabled=disabled, idle=idle)
                result = run_settle(self.folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                values = figures(result.stdout)
                self.assertAlmostEqual(values["disabled_na"], expected, delta=0.01)
                self.assertAlmostEqual(values["disabled_peak_na"], peak, delta=0.01)
                self.assertAlmostEqual(values["branch_settle_us"], 7 * math.log(100), delta=0.02)
                self.assertAlmostEqual(values["enabled_settle_us"], 7 * math.log(100), delta=0.02)
                self.assertAlmostEqual(values["sink_settle_us"], 5 * math.log(100), delta=0.02)

    def test_disabled_branch_slowest_left_out(self):
        # the disabled branch is the slow one, so every enabled output settles with 3 us
        idle = {"sink2": lambda time: exponential(time, 1e-5, 20e-6), "source2": leak(1e-9)}
        write_case(self.folder, lambda time: exponential(time, 1e-5, 1e-6),
                   lambda time: exponential(time, -1.2e-5, 1e-6))
        add_branches(self.folder, None, disabled=2, idle=idle)
        result = run_settle(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["branch_settle_us"], 3 * math.log(100), delta=0.02)
        self.assertAlmostEqual(values["enabled_settle_us"], 3 * math.log(100), delta=0.02)
        # settled: the mean of the rising sink over the last 5 us; peak: its value at the end
        settled = 1e4 * (1 - 20 / 5 * (math.exp(-115 / 20) - math.exp(-120 / 20)))
        self.assertAlmostEqual(values["disabled_na"], settled, delta=0.5)
        self.assertAlmostEqual(values["disabled_peak_na"], 1e4 * (1 - math.exp(-120 / 20)), delta=0.5)

    def test_none_disabled(self):
        # "disabled 0" and a summary without the key read alike
        for disabled in (0, None):
            with self.subTest(disabled=disabled):
                write_case(self.folder, good_sink, good_source)
                add_branches(self.folder, "sink3", disabled=disabled)
                result = run_settle(self.folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                values = figures(result.stdout)
                self.assertAlmostEqual(values["branch_settle_us"], 7 * math.log(100), delta=0.02)
                self.assertNotIn("disabled_na", values)

    def test_enabled_unsettled(self):
        # an enabled branch output that never starts reads the record length
        write_case(self.folder, good_sink, good_source)
        add_branches(self.folder, "sink1", slow_tau=1e-3, disabled=2,
                     idle={"sink2": leak(1e-9), "source2": leak(1e-9)})
        result = run_settle(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("enabled_settle_us = 120.0000", result.stdout)
        self.assertIn("enabled_settle_us unsettled", result.stdout)

    def test_disabled_garbled(self):
        idle = {"sink2": leak(1e-9), "source2": leak(1e-9)}
        for disabled in (4, -1, 1.5, "two"):
            with self.subTest(disabled=disabled):
                write_case(self.folder, good_sink, good_source)
                add_branches(self.folder, "sink1", disabled=disabled, idle=idle)
                self.assertRefused("startup.txt")
        with self.subTest("twice"):
            write_case(self.folder, good_sink, good_source)
            add_branches(self.folder, "sink1", disabled=2, idle=idle)
            with open(self.folder / "startup.txt", "a") as summary:
                summary.write("disabled 2\n")
            self.assertRefused("disabled twice")
        with self.subTest("without the branches"):
            write_case(self.folder, good_sink, good_source)
            with open(self.folder / "startup.txt", "a") as summary:
                summary.write("disabled 2\n")
            self.assertRefused("lacks the branches")

    def test_branches_garbled(self):
        write_case(self.folder, good_sink, good_source)
        add_branches(self.folder, "sink2")
        summary = (self.folder / "startup.txt").read_text()
        (self.folder / "startup.txt").write_text(summary.replace("op_sink2_a 1e-05\n", ""))
        self.assertRefused("op_sink2_a")

        write_case(self.folder, good_sink, good_source)
        add_branches(self.folder, "sink2")
        table = np.loadtxt(self.folder / "startup_wave.txt")
        np.savetxt(self.folder / "startup_wave.txt", table[:, :12], fmt="%.10e")
        self.assertRefused("columns")

    def test_ringing_case_file(self):
        result = run_settle(CASES / "settle_ringing")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["sink_settle_us"], 25.0, places=3)
        self.assertAlmostEqual(values["source_settle_us"], 18.0, places=3)
        # detb falls through 0.9 V at 17.5 us, where R3 drops 40 of its 50 mV
        self.assertAlmostEqual(values["release_i1_pct"], 80.0, places=3)
        # a record without branches or the disabled key: none disabled
        self.assertAlmostEqual(values["enabled_settle_us"], 25.0, places=3)
        self.assertNotIn("disabled_na", values)

    def test_release_known_answer(self):
        # detb falls at event + 5 us, where R3 drops 50 mV, its running value;
        # its rise at event + 1 us would read 20%
        write_case(self.folder, good_sink, good_source)
        result = run_settle(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["release_i1_pct"], 100.0, delta=0.01)

    def test_release_reads_the_last_fall(self):
        # falls at event + 2 us and event + 6 us, with R3 rising and then falling
        def detb(time):
            return np.maximum(pulse(time, EVENT_S + 1e-6, EVENT_S + 2e-6),
                              pulse(time, EVENT_S + 5e-6, EVENT_S + 6e-6))

        def falling_r3(time):
            return np.clip(0.08 - (time - EVENT_S) * 1e4, 0, 0.08)

        for r3, expected in ((r3_ramp, 120.0), (falling_r3, 40.0)):
            with self.subTest(expected=expected):
                write_case(self.folder, good_sink, good_source, detb=detb, r3=r3)
                result = run_settle(self.folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertAlmostEqual(
                    figures(result.stdout)["release_i1_pct"], expected, delta=0.01)

    def test_release_on_a_ramped_supply(self):
        # detb follows a 100 us ramp until event + 45 us, then falls: it sits
        # above half the supply of the moment, though below half the final one
        def supply(time):
            return np.clip(time / 100e-6, 0, 1) * SUPPLY_V

        def detb(time):
            return supply(time) * pulse(time, 0.0, EVENT_S + 45e-6, high=1.0)

        def r3(time):
            return np.full_like(time, 0.25 * OP_R3_V)

        write_case(self.folder, good_sink, good_source, detb=detb, r3=r3, supply=supply)
        result = run_settle(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["release_i1_pct"], 25.0, delta=0.01)

    def test_core_ran_before_det_rose(self):
        # detb stays at a fifth of a ramped supply, and reaches the supply only
        # below the 0.2 V floor
        def supply(time):
            return np.clip(time / 100e-6, 0, 1) * SUPPLY_V

        def detb(time):
            return np.where(supply(time) < 0.15, supply(time), 0.2 * supply(time))

        write_case(self.folder, good_sink, good_source, detb=detb, supply=supply)
        result = run_settle(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        line = release_line(result.stdout)
        self.assertNotIn("=", line)
        self.assertIn("core ran before det rose", line)
        self.assertIn("sink_settle_us =", result.stdout)
        self.assertIn("source_settle_us =", result.stdout)

    def test_injector_never_released(self):
        write_case(self.folder, good_sink, good_source,
                   detb=lambda time: pulse(time, EVENT_S + 1e-6, 1.0))
        self.assertRefused("injector never released")

    def test_dead_r3_operating_point(self):
        for op_r3 in (0.0, -0.05):
            with self.subTest(op_r3=op_r3):
                write_case(self.folder, good_sink, good_source, op_r3=op_r3)
                self.assertRefused("drop on R3")

    def test_stuck_at_3_ua(self):
        write_case(self.folder, lambda time: exponential(time, 3e-6, 5e-6),
                   good_source, op_sink=3e-6)
        self.assertRefused("sink operating point")

    def test_never_started(self):
        # a dead output reads as the record length after the event, and says so
        write_case(self.folder, lambda time: np.zeros_like(time), good_source)
        result = run_settle(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        values = figures("\n".join(line for line in lines if " = " in line))
        self.assertAlmostEqual(values["sink_settle_us"], 120.0, places=3)
        self.assertAlmostEqual(values["source_settle_us"], 2 * math.log(100), delta=0.02)
        notes = [line for line in lines if line.startswith("sink_settle_us unsettled")]
        self.assertEqual(len(notes), 1, result.stdout)
        self.assertIn("-100%", notes[0])

    def test_unsettled_both_ways(self):
        # 5% low or 5% high at the end of the record, for either output
        for scale in (0.95, 1.05):
            with self.subTest(scale=scale):
                write_case(self.folder, good_sink,
                           lambda time: exponential(time, -1.2e-5 * scale, 2e-6))
                result = run_settle(self.folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertIn(f"source_settle_us unsettled: still {(scale - 1) * 100:+.3g}%",
                              result.stdout)
                self.assertNotIn("sink_settle_us unsettled", result.stdout)

    def test_dead_operating_point(self):
        write_case(self.folder, good_sink, lambda time: np.zeros_like(time),
                   op_source=0.0)
        self.assertRefused("source operating point")

    def test_settled_away_from_the_operating_point(self):
        write_case(self.folder, good_sink,
                   lambda time: exponential(time, -1.25e-5, 2e-6))
        result = run_settle(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("source_settle_us = 120.0000", result.stdout)
        self.assertIn("source_settle_us unsettled", result.stdout)

    def test_short_record(self):
        write_case(self.folder, good_sink, good_source, stop=EVENT_S + 45e-6)
        self.assertRefused("short of 50 us")

    def test_missing_files(self):
        write_case(self.folder, good_sink, good_source)
        for name in ("startup.txt", "startup_wave.txt", "release_wave.txt"):
            with self.subTest(name):
                (self.folder / name).rename(self.folder / "aside")
                self.assertRefused(f"{name} is missing")
                (self.folder / "aside").rename(self.folder / name)

    def test_garbled_summary(self):
        write_case(self.folder, good_sink, good_source)
        summary = self.folder / "startup.txt"
        rest = "op_source_a 1e-05\nop_r3_v 0.05\n"
        for text in ("event_s 2e-05\nop_sink_a 1e-05\nop_source_a 1e-05\n",
                     "event_s 2e-05\nop_sink_a abc\n" + rest,
                     "event_s nan\nop_sink_a 1e-05\n" + rest,
                     "event_s 2e-05 s\nop_sink_a 1e-05\n" + rest,
                     "event_s 2e-05\nevent_s 3e-05\nop_sink_a 1e-05\n" + rest,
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

    def test_garbled_release_wave(self):
        write_case(self.folder, good_sink, good_source)
        wave = self.folder / "release_wave.txt"
        table = np.loadtxt(wave)
        with_nan = table.copy()
        with_nan[500, 3] = math.nan
        shifted = table.copy()
        shifted[:, 4] += 1e-9
        for name, rows in (("four columns", table[:, :4]), ("nan", with_nan),
                           ("two time bases", shifted), ("one row", table[:1])):
            with self.subTest(name):
                np.savetxt(wave, rows, fmt="%.10e")
                self.assertRefused("release_wave.txt")


if __name__ == "__main__":
    unittest.main()
