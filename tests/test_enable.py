import unittest

import numpy as np

from tests.helpers import FolderTest, figures, run_post

OUTPUTS = ("sink", "source", "sink1", "source1", "sink2", "source2", "sink3", "source3")
ON_S = 10e-6
OFF_S = 50e-6
STOP_S = 90e-6
STEP_S = 10e-9
RUNNING_A = 1e-5
LEAK_A = 2e-9
TAU_S = 2e-6


def run_enable(folder):
    return run_post("tilref.enable", folder)


def switched_wave(time, tau=TAU_S):
    """Off at LEAK_A, rising with tau after ON_S, falling with 0.2 us after OFF_S."""
    on = RUNNING_A - (RUNNING_A - LEAK_A) * np.exp(-np.clip(time - ON_S, 0, None) / tau)
    off = LEAK_A + (RUNNING_A - LEAK_A) * np.exp(-np.clip(time - OFF_S, 0, None) / 0.2e-6)
    return np.where(time < ON_S, LEAK_A, np.where(time < OFF_S, on, off))


def dip(time, at, depth, width=1e-6):
    """A triangular dip of depth (a share) centred on at + width."""
    return 1 - depth * np.clip(1 - np.abs(time - at - width) / width, 0, None)


def write_case(folder, branch=2, disturbed=None, tau=TAU_S, events=None):
    """The named output (or none) dips 3% after the on event and 1.5% after the off event."""
    time = np.arange(0, STOP_S + STEP_S / 2, STEP_S)
    columns = []
    for name in OUTPUTS:
        if name in (f"sink{branch}", f"source{branch}"):
            current = switched_wave(time, tau)
        else:
            current = np.full(time.size, RUNNING_A)
            if name == disturbed:
                current = current * dip(time, ON_S, 0.03) * dip(time, OFF_S, 0.015)
        # sources read negative through their meters in some decks: magnitudes count
        columns += [time, -current if name.startswith("source") else current]
    np.savetxt(folder / "enable_wave.txt", np.column_stack(columns))
    if events is None:
        events = f"branch {branch}\non_s {ON_S:g}\noff_s {OFF_S:g}\n"
    (folder / "enable.txt").write_text(events)


class Enable(FolderTest):

    def test_known_answer(self):
        write_case(self.folder, disturbed="sink3")
        result = run_enable(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)

        # exponential from LEAK_A: within 1% after tau * ln((I - leak) / (0.01 I))
        settle = TAU_S * np.log((RUNNING_A - LEAK_A) / (0.01 * RUNNING_A)) * 1e6
        self.assertAlmostEqual(values["settle_us"], settle, places=2)
        self.assertAlmostEqual(values["on_disturb_pct"], 3.0, places=2)
        self.assertAlmostEqual(values["off_disturb_pct"], 1.5, places=2)
        self.assertAlmostEqual(values["disturb_pct"], 3.0, places=2)
        self.assertAlmostEqual(values["off_leak_na"], LEAK_A * 1e9, places=2)

    def test_worst_output_in_either_place(self):
        # the disturbed output before and after the switched branch in the wave
        for branch, disturbed in ((2, "sink"), (2, "source3"), (1, "sink3"), (3, "source1")):
            with self.subTest(branch=branch, disturbed=disturbed):
                write_case(self.folder, branch=branch, disturbed=disturbed)
                result = run_enable(self.folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                values = figures(result.stdout)
                self.assertAlmostEqual(values["on_disturb_pct"], 3.0, places=2)

    def test_slow_branch(self):
        # twice the time constant gives twice the settling time, less the 0.02% that
        # the slower branch still lacks in the final window
        write_case(self.folder, tau=2 * TAU_S)
        values = figures(run_enable(self.folder).stdout)
        settle = 2 * TAU_S * np.log((RUNNING_A - LEAK_A) / (0.01 * RUNNING_A)) * 1e6
        self.assertAlmostEqual(values["settle_us"], settle, delta=0.05)

    def test_unsettled_reads_the_on_time(self):
        write_case(self.folder, tau=30e-6)
        result = run_enable(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["settle_us"], 40.0, places=3)

    def test_garbled_and_missing(self):
        cases = {
            "no branch": f"on_s {ON_S:g}\noff_s {OFF_S:g}\n",
            "branch 4": f"branch 4\non_s {ON_S:g}\noff_s {OFF_S:g}\n",
            "off before on": f"branch 2\non_s {OFF_S:g}\noff_s {ON_S:g}\n",
            "word": f"branch 2\non_s ten\noff_s {OFF_S:g}\n",
            "events past the record": "branch 2\non_s 10e-06\noff_s 89.5e-06\n",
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
        with self.subTest("short wave"):
            write_case(self.folder)
            table = np.loadtxt(self.folder / "enable_wave.txt")
            np.savetxt(self.folder / "enable_wave.txt", table[:, :14])
            self.assertNotEqual(run_enable(self.folder).returncode, 0)

    def test_dead_branch_fails(self):
        write_case(self.folder)
        table = np.loadtxt(self.folder / "enable_wave.txt")
        table[:, 9] = LEAK_A
        np.savetxt(self.folder / "enable_wave.txt", table)
        result = run_enable(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("sink2", result.stderr)


if __name__ == "__main__":
    unittest.main()
