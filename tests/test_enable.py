import math
import unittest

import numpy as np

from tests.helpers import FolderTest, figures, run_post

OUTPUTS = ("sink", "source", "sink1", "source1", "sink2", "source2", "sink3", "source3")
ON_S = 10e-6
OFF_S = 30e-6
STOP_S = 50e-6
STEP_S = 10e-9
FINAL_S = 5e-6
LAST_S = 2e-6
RUNNING_A = 1e-5
SOURCE_GAIN = 1.05
LEAK_A = 2e-9
TAU_S = 1e-6
OFF_TAU_S = 0.5e-6

# supply draw less the outputs, with the switched branch on, and what it adds when off
BASE_A = 28e-6
DUMP_A = 9.6e-6


def run_enable(folder):
    return run_post("tilref.enable", folder)


def mean_rise(on, before, tau, start, stop):
    """Mean of on - (on - before) exp(-(t - ON_S)/tau) over start to stop."""
    decay = tau / (stop - start) * (math.exp(-(start - ON_S) / tau) - math.exp(-(stop - ON_S) / tau))
    return on - (on - before) * decay


def expected_settle_us(on, tau, off_tau, before=LEAK_A, after=LEAK_A):
    """Settling after the on edge and after the off edge of switched_wave, in us."""
    final = mean_rise(on, before, tau, OFF_S - FINAL_S, OFF_S)
    settle_on = tau * math.log((on - before) / (on - 0.99 * final))
    at_off = on - (on - before) * math.exp(-(OFF_S - ON_S) / tau)
    off_final = after + (at_off - after) * off_tau / LAST_S * (
        math.exp(-(STOP_S - LAST_S - OFF_S) / off_tau) - math.exp(-(STOP_S - OFF_S) / off_tau))
    settle_off = off_tau * math.log((at_off - after) / (0.01 * final + off_final - after))
    return settle_on * 1e6, settle_off * 1e6


def switched_wave(time, on, tau, off_tau, before=LEAK_A, after=LEAK_A):
    """before until ON_S, rising to on with tau, then falling to after with off_tau from OFF_S."""
    rise = on - (on - before) * np.exp(-np.clip(time - ON_S, 0, None) / tau)
    at_off = on - (on - before) * math.exp(-(OFF_S - ON_S) / tau)
    fall = after + (at_off - after) * np.exp(-np.clip(time - OFF_S, 0, None) / off_tau)
    return np.where(time < ON_S, before, np.where(time < OFF_S, rise, fall))


def dip(time, at, depth, width=1e-6):
    """A triangular dip of depth (a share) centred on at + width."""
    return 1 - depth * np.clip(1 - np.abs(time - at - width) / width, 0, None)


def write_case(folder, branch=2, disabled=0, disturbed=None, early=None, taus=(TAU_S, TAU_S),
               off_taus=(OFF_TAU_S, OFF_TAU_S), gains=(1.0, 1.0), leaks=(LEAK_A, LEAK_A),
               idle_a=6e-9, dump=DUMP_A, events=None):
    """One branch switched and one (or none) disabled, the others running.

    The output named disturbed dips 3% after the on event and 1.5% after the off
    event, and the one named early dips 4% at 3 us. The switched sink and source
    settle with taus after the on event and off_taus after the off event, run at
    gains times the main output of their polarity, and carry leaks before the on
    event and after the off event. A disabled branch carries idle_a with a spike of
    44 nA at the on event.
    """
    time = np.arange(0, STOP_S + STEP_S / 2, STEP_S)
    main = {"sink": RUNNING_A, "source": RUNNING_A * SOURCE_GAIN}
    currents = {}
    for name in OUTPUTS:
        kind = name.rstrip("123")
        if name in (f"sink{branch}", f"source{branch}"):
            index = 0 if kind == "sink" else 1
            currents[name] = switched_wave(time, main[kind] * gains[index], taus[index],
                                           off_taus[index], leaks[0], leaks[1])
        elif name in (f"sink{disabled}", f"source{disabled}"):
            currents[name] = idle_a + 44e-9 * np.clip(1 - np.abs(time - ON_S) / 1e-6, 0, None)
        else:
            current = np.full(time.size, main[kind] if name in main else RUNNING_A)
            if name == disturbed:
                current = current * dip(time, ON_S, 0.03) * dip(time, OFF_S, 0.015)
            if name == early:
                current = current * dip(time, 2e-6, 0.04)
            currents[name] = current

    # The supply meter reads the draw and every output, negative into the part. The
    # draw steps 0.5 us after each edge, clear of the windows that read it.
    off = (time < ON_S + 0.5e-6) | (time >= OFF_S + 0.5e-6)
    supply = -(BASE_A + dump * off + sum(currents.values()))

    columns = []
    for name in OUTPUTS:
        # sources read negative through their meters in some decks: magnitudes count
        current = currents[name]
        columns += [time, -current if name.startswith("source") else current]
    columns += [time, supply]
    np.savetxt(folder / "enable_wave.txt", np.column_stack(columns), fmt="%.12e")
    if events is None:
        events = f"branch {branch}\ndisabled {disabled}\non_s {ON_S:g}\noff_s {OFF_S:g}\n"
    (folder / "enable.txt").write_text(events)


class Enable(FolderTest):

    def measure(self):
        result = run_enable(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_known_answer(self):
        write_case(self.folder, disturbed="sink3")
        values = self.measure()

        settle_on, settle_off = expected_settle_us(RUNNING_A, TAU_S, OFF_TAU_S)
        # about 4.6 us on and 2.3 us off, the off band being 1% of the on value
        self.assertAlmostEqual(values["settle_on_us"], settle_on, places=2)
        self.assertAlmostEqual(values["settle_off_us"], settle_off, places=2)
        self.assertAlmostEqual(values["settle_us"], settle_on, places=2)
        self.assertAlmostEqual(values["on_disturb_pct"], 3.0, places=2)
        self.assertAlmostEqual(values["off_disturb_pct"], 1.5, places=2)
        self.assertAlmostEqual(values["disturb_pct"], 3.0, places=2)
        self.assertAlmostEqual(values["off_leak_na"], LEAK_A * 1e9, places=2)
        self.assertAlmostEqual(values["level_pct"], 0.0, places=3)
        self.assertAlmostEqual(values["disabled_ua"], DUMP_A * 1e6, delta=0.001)

    def test_worst_output_in_either_place(self):
        # the disturbed output before and after the switched branch in the wave
        for branch, disturbed in ((2, "sink"), (2, "source3"), (1, "sink3"), (3, "source1")):
            with self.subTest(branch=branch, disturbed=disturbed):
                write_case(self.folder, branch=branch, disturbed=disturbed)
                values = self.measure()
                self.assertAlmostEqual(values["on_disturb_pct"], 3.0, places=2)
                self.assertAlmostEqual(values["off_disturb_pct"], 1.5, places=2)

    def test_disturbance_before_the_on_event(self):
        write_case(self.folder, early="source1")
        values = self.measure()
        self.assertAlmostEqual(values["on_disturb_pct"], 4.0, places=2)
        self.assertAlmostEqual(values["disturb_pct"], 4.0, places=2)
        self.assertAlmostEqual(values["off_disturb_pct"], 0.0, places=3)

    def test_slow_branch(self):
        # twice the time constant gives about twice the settling time, less the 0.02%
        # that the slower branch still lacks in the final window
        write_case(self.folder, taus=(2 * TAU_S, 2 * TAU_S))
        values = self.measure()
        settle_on, _ = expected_settle_us(RUNNING_A, 2 * TAU_S, OFF_TAU_S)
        self.assertAlmostEqual(values["settle_on_us"], settle_on, places=2)
        self.assertGreater(values["settle_on_us"], 9.0)

    def test_slower_edge_and_output_in_either_place(self):
        # the slower output is the sink or the source, and the slower edge on or off
        cases = {
            "sink on": dict(taus=(1.5 * TAU_S, TAU_S)),
            "source on": dict(taus=(TAU_S, 1.5 * TAU_S)),
            "sink off": dict(off_taus=(3 * OFF_TAU_S, OFF_TAU_S)),
            "source off": dict(off_taus=(OFF_TAU_S, 3 * OFF_TAU_S)),
        }
        for name, case in cases.items():
            with self.subTest(name):
                write_case(self.folder, **case)
                values = self.measure()
                taus = case.get("taus", (TAU_S, TAU_S))
                off_taus = case.get("off_taus", (OFF_TAU_S, OFF_TAU_S))
                settles = [expected_settle_us(RUNNING_A * gain, tau, off_tau)
                           for gain, tau, off_tau in zip((1, SOURCE_GAIN), taus, off_taus)]
                settle_on = max(on for on, _ in settles)
                settle_off = max(off for _, off in settles)
                self.assertAlmostEqual(values["settle_on_us"], settle_on, places=2)
                self.assertAlmostEqual(values["settle_off_us"], settle_off, places=2)
                self.assertAlmostEqual(values["settle_us"], max(settle_on, settle_off), places=2)
                if name.endswith("off"):
                    self.assertGreater(values["settle_off_us"], values["settle_on_us"])

    def test_off_settling_around_the_final_leakage(self):
        # the branch falls to 50 nA after a leak of 2 nA before the on event
        write_case(self.folder, leaks=(LEAK_A, 50e-9))
        values = self.measure()
        _, settle_off = expected_settle_us(RUNNING_A, TAU_S, OFF_TAU_S, after=50e-9)
        self.assertAlmostEqual(values["settle_off_us"], settle_off, places=2)
        self.assertAlmostEqual(values["off_leak_na"], 50.0, places=2)

    def test_unsettled_reads_the_edge_time(self):
        # still rising at the off event, or still falling at the end of the record
        write_case(self.folder, taus=(30e-6, TAU_S))
        self.assertAlmostEqual(self.measure()["settle_on_us"], 20.0, places=3)

        def still_falling(time):
            return np.where(time < OFF_S, switched_wave(time, RUNNING_A, TAU_S, OFF_TAU_S),
                            RUNNING_A * (1 - (time - OFF_S) / (STOP_S - OFF_S)))

        write_case(self.folder)
        table = np.loadtxt(self.folder / "enable_wave.txt")
        time = table[:, 0]
        table[:, 9] = still_falling(time)
        np.savetxt(self.folder / "enable_wave.txt", table, fmt="%.12e")
        self.assertAlmostEqual(self.measure()["settle_off_us"], 20.0, places=3)

    def test_leakage_worst_in_either_place(self):
        for leaks, expected in (((3e-9, 7e-9), 7.0), ((7e-9, 3e-9), 7.0)):
            with self.subTest(leaks=leaks):
                write_case(self.folder, leaks=leaks)
                self.assertAlmostEqual(self.measure()["off_leak_na"], expected, places=2)

    def test_level_known_answer(self):
        # each switched output against the main output of its polarity, which differ
        # by 5%, so comparing the source with the main sink reads 3.4% or 0.5%
        for gains, expected in (((1.012, 0.985), 1.5), ((0.98, 1.01), 2.0)):
            with self.subTest(gains=gains):
                write_case(self.folder, gains=gains)
                self.assertAlmostEqual(self.measure()["level_pct"], expected, places=3)

    def test_disabled_draw_either_sign(self):
        # a steered branch draws more when off, a switched-off one less
        for dump in (DUMP_A, -0.4e-6):
            with self.subTest(dump=dump):
                write_case(self.folder, dump=dump)
                self.assertAlmostEqual(self.measure()["disabled_ua"], dump * 1e6, delta=0.001)

    def test_disabled_branch(self):
        # the disabled branch is left out of the disturbance and adds its mean
        # current over the record, 6 nA plus 44 nA x 1 us / 50 us, to the leakage
        for branch, disabled in ((1, 2), (3, 2), (2, 1)):
            with self.subTest(branch=branch, disabled=disabled):
                write_case(self.folder, branch=branch, disabled=disabled, disturbed="source")
                values = self.measure()
                self.assertAlmostEqual(values["off_leak_na"], 6.0 + 44 * 1 / 50, places=2)
                self.assertAlmostEqual(values["on_disturb_pct"], 3.0, places=2)
                self.assertAlmostEqual(values["off_disturb_pct"], 1.5, places=2)
                self.assertAlmostEqual(values["disabled_ua"], DUMP_A * 1e6, delta=0.001)
                settle_on, _ = expected_settle_us(RUNNING_A, TAU_S, OFF_TAU_S)
                self.assertAlmostEqual(values["settle_on_us"], settle_on, places=2)

    def test_garbled_and_missing(self):
        on_off = f"on_s {ON_S:g}\noff_s {OFF_S:g}\n"
        cases = {
            "no branch": "disabled 0\n" + on_off,
            "no disabled": "branch 2\n" + on_off,
            "branch 4": "branch 4\ndisabled 0\n" + on_off,
            "disabled 4": "branch 2\ndisabled 4\n" + on_off,
            "disabled 1.5": "branch 2\ndisabled 1.5\n" + on_off,
            "disabled and switched": "branch 2\ndisabled 2\n" + on_off,
            "off before on": f"branch 2\ndisabled 0\non_s {OFF_S:g}\noff_s {ON_S:g}\n",
            "word": f"branch 2\ndisabled 0\non_s ten\noff_s {OFF_S:g}\n",
            "events past the record": "branch 2\ndisabled 0\non_s 10e-06\noff_s 49.5e-06\n",
            "on shorter than the final window": "branch 2\ndisabled 0\non_s 10e-06\noff_s 14e-06\n",
        }
        for name, events in cases.items():
            with self.subTest(name):
                write_case(self.folder, events=events)
                result = run_enable(self.folder)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout.strip(), "")
        with self.subTest("missing wave"):
            write_case(self.folder)
            (self.folder / "enable_wave.txt").unlink()
            self.assertNotEqual(run_enable(self.folder).returncode, 0)
        with self.subTest("wave without the supply"):
            write_case(self.folder)
            table = np.loadtxt(self.folder / "enable_wave.txt")
            np.savetxt(self.folder / "enable_wave.txt", table[:, :16])
            result = run_enable(self.folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout.strip(), "")
        with self.subTest("supply not a number"):
            write_case(self.folder)
            table = np.loadtxt(self.folder / "enable_wave.txt")
            table[100, 17] = math.nan
            np.savetxt(self.folder / "enable_wave.txt", table)
            self.assertNotEqual(run_enable(self.folder).returncode, 0)

    def test_dead_branch_fails(self):
        write_case(self.folder)
        table = np.loadtxt(self.folder / "enable_wave.txt")
        table[:, 9] = LEAK_A
        np.savetxt(self.folder / "enable_wave.txt", table)
        result = run_enable(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("sink2", result.stderr)

    def test_dead_main_output_fails(self):
        write_case(self.folder)
        table = np.loadtxt(self.folder / "enable_wave.txt")
        table[:, 3] = 0.0
        np.savetxt(self.folder / "enable_wave.txt", table)
        result = run_enable(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")
        self.assertIn("source carries", result.stderr)


if __name__ == "__main__":
    unittest.main()
