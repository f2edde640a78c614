import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tilref.benches import BenchError, read_sweep

from tests.helpers import FolderTest, figures

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "bench_header.sp"
CELLS = CASES / "bench_cells.spice"

# Stand-in cells: 8.5 uA at mid-scale and 27 C, sink 1% high, +1000 ppm/C
UNIT_A = 8.5e-6
SINK_GAIN = 1.01
SLOPE = 1e-3
READ_A = UNIT_A * SINK_GAIN
OFFSET = 44
SWEEP = np.arange(-40.0, 125.0 + 2.5, 5.0)

# branch outputs of the stand-in network against the trim leg's current
BRANCH_GAINS = {"sink1": 1.02, "source1": 0.99, "sink2": 0.985, "source2": 1.015,
                "sink3": 1.01, "source3": 1.0}


def run_bench(bench, folder, cells=CELLS, **overrides):
    environment = dict(os.environ, SIGNOFF_HEADER=str(HEADER), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="ss_cold",
                       SIGNOFF_VDD="1.62", SIGNOFF_TEMP="-40", SIGNOFF_SEED="1")
    for name, value in overrides.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run(
        [sys.executable, "-m", "tilref.benches", bench], cwd=PROJECT, env=environment,
        capture_output=True, text=True, timeout=120)


class CommandBenches(FolderTest):

    def test_trim_known_answer(self):
        result = run_bench("trim", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)

        # the reading is taken at 27 C although the header sets -40 C
        self.assertAlmostEqual(values["read_ua"], READ_A * 1e6, places=4)
        self.assertEqual(values["trim_code"], OFFSET)
        trimmed = UNIT_A * (40 + OFFSET) / 72
        self.assertAlmostEqual(
            values["sink_error_pct"], (trimmed * SINK_GAIN / 10e-6 - 1) * 100, places=3)
        self.assertAlmostEqual(
            values["source_error_pct"], (trimmed / 10e-6 - 1) * 100, places=3)

        # source against sink: 1/1.01 - 1, so -0.990%, not +1%
        self.assertAlmostEqual(values["source_sink_pct"], (1 / SINK_GAIN - 1) * 100, places=4)

        # branch 1's sink is the highest branch output and branch 2's sink the lowest
        self.assertAlmostEqual(values["branch_error_high_pct"],
                               (trimmed * 1.02 / 10e-6 - 1) * 100, places=3)
        self.assertAlmostEqual(values["branch_error_low_pct"],
                               (trimmed * 0.985 / 10e-6 - 1) * 100, places=3)
        for name, gain in BRANCH_GAINS.items():
            self.assertAlmostEqual(values[f"{name}_sink_pct"], (gain / SINK_GAIN - 1) * 100,
                                   places=3, msg=name)

    def test_trim_worst_branch_in_either_place(self):
        # branches 1 and 2 swapped, so the extremes sit on the other branch
        swapped = self.folder / "swapped_cells.spice"
        text = CELLS.read_text()
        text = text.replace("Fdn1 dn1 vss Vin 4.08", "Fdn1 dn1 vss Vin 3.94")
        text = text.replace("Fdn2 dn2 vss Vin 3.94", "Fdn2 dn2 vss Vin 4.08")
        swapped.write_text(text)
        result = run_bench("trim", self.folder, cells=swapped)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        trimmed = UNIT_A * (40 + OFFSET) / 72
        self.assertAlmostEqual(values["branch_error_high_pct"],
                               (trimmed * 1.02 / 10e-6 - 1) * 100, places=3)
        self.assertAlmostEqual(values["branch_error_low_pct"],
                               (trimmed * 0.985 / 10e-6 - 1) * 100, places=3)
        self.assertAlmostEqual(values["sink2_sink_pct"], (1.02 / SINK_GAIN - 1) * 100, places=3)

    def test_drift_known_answer(self):
        result = run_bench("drift", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)

        expected = SLOPE * 1e6 / (1 + SLOPE * (SWEEP.mean() - 27))
        self.assertAlmostEqual(values["sink_ppm_per_c"], expected, places=1)
        self.assertAlmostEqual(values["source_ppm_per_c"], expected, places=1)

        self.assertAlmostEqual(values["branch_ppm_per_c"], expected, places=1)

        # Lowest sink node at 125 C, branch 1's, whose 1.02 beats the main sink's 1.01:
        # 10 kOhm load and 10 Ohm supply resistance at 1.62 V. The supply carries the
        # trim leg, both main outputs, the network feed and every branch output.
        hot = UNIT_A * (40 + OFFSET) / 72 * (1 + SLOPE * 98)
        supply = hot * (2 + SINK_GAIN + 0.25 + sum(BRANCH_GAINS.values()))
        isnk_v = 1.62 - 10 * supply - 10e3 * 1.02 * hot
        self.assertAlmostEqual(values["isnk_v"], isnk_v, places=4)

    def test_drift_drives_trim_pins_from_corner_supply(self):
        result = run_bench("drift", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        log = (self.folder / "ngspice.log").read_text()
        sweep = log[log.rindex("alter vsup dc = 1.62"):]
        levels = {int(bit): float(value)
                  for bit, value in re.findall(r"alter vt(\d) dc = ([-+0-9.e]+)", sweep)}

        # e = 44 is pin word 001100, so trim2 and trim3 sit at the corner's 1.62 V
        self.assertEqual(levels, {0: 0.0, 1: 0.0, 2: 1.62, 3: 1.62, 4: 0.0, 5: 0.0})

    def test_dead_circuit_is_refused(self):
        dead = self.folder / "dead_cells.spice"
        dead.write_text(CELLS.read_text().replace("8.5u *", "0 *"))
        for bench in ("trim", "drift"):
            with self.subTest(bench):
                result = run_bench(bench, self.folder, cells=dead)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("refused", result.stderr)
                self.assertNotIn("error_pct", result.stdout)

    def test_dead_after_trim_fails(self):
        # a stand-in that only runs at mid-scale, so the trimmed sink reads zero
        dead = self.folder / "mid_only_cells.spice"
        dead.write_text(CELLS.read_text().replace("8.5u * (40", "(v(word) < 0.5 ? 8.5u : 0) * (40"))
        result = run_bench("trim", self.folder, cells=dead)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("trimmed sink reads", result.stderr)
        self.assertNotIn("source_sink_pct", result.stdout)

    def test_high_reading_is_refused(self):
        high = self.folder / "high_cells.spice"
        high.write_text(CELLS.read_text().replace("8.5u *", "20u *"))
        result = run_bench("trim", self.folder, cells=high)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("refused", result.stderr)

    def test_trim_law_known_answer(self):
        for temperature in ("-40", "125"):
            with self.subTest(temperature=temperature):
                result = run_bench("trim_law", self.folder, SIGNOFF_TEMP=temperature)
                self.assertEqual(result.returncode, 0, result.stderr)
                values = figures(result.stdout)

                # linear stand-in, so every step is the same at the corner's temperature
                step = UNIT_A / 72 * (1 + SLOPE * (float(temperature) - 27)) / 10e-6 * 100
                for name in ("largest_step_pct", "smallest_step_pct"):
                    self.assertAlmostEqual(values[name], step * SINK_GAIN, places=3)
                    self.assertAlmostEqual(values["source_" + name], step, places=3)
                self.assertAlmostEqual(values["largest_relative_step_pct"], 2.5, places=3)

                law = np.loadtxt(self.folder / "trim_law.txt", usecols=(0, 2, 3))
                self.assertEqual(law.shape, (64, 3))
                np.testing.assert_array_equal(law[:, 0], np.arange(64))

    def test_trim_law_pins_at_corner_supply(self):
        result = run_bench("trim_law", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        log = (self.folder / "ngspice.log").read_text()
        levels = set(re.findall(r"alter vt\d dc = ([-+0-9.e]+)", log))
        self.assertEqual(levels, {"0.0", "1.62"})
        rows = (self.folder / "trim_law.txt").read_text().splitlines()[1:]
        words = [row.split()[1] for row in rows]
        self.assertEqual((words[0], words[32], words[63]), ("100000", "000000", "011111"))

    def test_trim_law_failures(self):
        dead = self.folder / "dead_cells.spice"
        dead.write_text(CELLS.read_text().replace("8.5u *", "0 *"))
        broken = self.folder / "broken_cells.spice"
        broken.write_text(CELLS.read_text().replace(
            ".ends tilref_core", "Xstray vdd vss nokit_cell\n.ends tilref_core"))
        for name, cells, message in (("dead", dead, "uA at e = 0, below 1 uA"),
                                     ("broken", broken, "ngspice")):
            with self.subTest(name):
                result = run_bench("trim_law", self.folder, cells=cells)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(message, result.stderr)
                self.assertEqual(result.stdout.strip(), "")
        with self.subTest("no temperature"):
            result = run_bench("trim_law", self.folder, SIGNOFF_TEMP=None)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("SIGNOFF_TEMP", result.stderr)

    def test_missing_leaf(self):
        partial = self.folder / "partial_cells.spice"
        partial.write_text(CELLS.read_text().split(".subckt tilref_trim")[0])
        result = run_bench("trim", self.folder, cells=partial)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("lacks tilref_trim", result.stderr)

    def test_simulation_failure(self):
        broken = self.folder / "broken_cells.spice"
        broken.write_text(CELLS.read_text().replace(
            ".ends tilref_core", "Xstray vdd vss nokit_cell\n.ends tilref_core"))
        for bench in ("trim", "drift"):
            with self.subTest(bench):
                result = run_bench(bench, self.folder, cells=broken)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("ngspice", result.stderr)
                self.assertEqual(result.stdout.strip(), "")

    def test_missing_environment(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            with self.subTest(name):
                result = run_bench("trim", self.folder, **{name: None})
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(name, result.stderr)
        result = run_bench("drift", self.folder, SIGNOFF_VDD=None)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_VDD", result.stderr)

    def test_missing_header_file(self):
        result = run_bench("trim", self.folder, SIGNOFF_HEADER=str(self.folder / "none.sp"))
        self.assertNotEqual(result.returncode, 0)


class SweepFile(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.path = Path(self.directory.name) / "drift_sweep.txt"
        current = 1e-5 * (1 + 1e-4 * (SWEEP - 27))
        self.table = np.column_stack([SWEEP, current, SWEEP, current, SWEEP,
                                      np.full(SWEEP.size, 1.2)])

    def tearDown(self):
        self.directory.cleanup()

    def test_columns(self):
        np.savetxt(self.path, self.table)
        temperature, sink, source, isnk_v = read_sweep(self.path)
        np.testing.assert_array_equal(temperature, SWEEP)
        np.testing.assert_array_equal(sink, self.table[:, 1])
        np.testing.assert_array_equal(source, self.table[:, 3])
        np.testing.assert_array_equal(isnk_v, self.table[:, 5])

    def test_garbled(self):
        with_nan = self.table.copy()
        with_nan[4, 3] = np.nan
        shifted = self.table.copy()
        shifted[:, 2] += 1.0
        for name, rows in (("short", self.table[:-1]), ("five columns", self.table[:, :5]),
                           ("nan", with_nan), ("wrong temperatures", shifted)):
            with self.subTest(name):
                np.savetxt(self.path, rows)
                with self.assertRaises(BenchError):
                    read_sweep(self.path)
        with self.subTest("missing"):
            self.path.unlink()
            with self.assertRaises(BenchError):
                read_sweep(self.path)


if __name__ == "__main__":
    unittest.main()


class FallbackSession:
    """A session whose op falls back to a transient op when asked to."""

    def __init__(self, fallback, meters, settled):
        self.fallback = fallback
        self.meters = meters
        self.settled = settled
        self.commands = []

    def run(self, *commands):
        self.commands.extend(commands)
        if "op" in commands and self.fallback:
            return ["Note: Transient op started", "Note: Transient op finished successfully"]
        return []

    def values(self, *names):
        if all(name.startswith("settled") for name in names):
            if self.settled is None:
                raise BenchError(f"ngspice printed no value for {names[0]}")
            return [self.settled[int(name[len("settled"):])] for name in names]
        return [self.meters[index] for index, _ in enumerate(names)]


class OperatingPointFallback(unittest.TestCase):
    # unequal currents, so a swapped or shifted output is seen
    METERS = [10e-6 + index * 1e-7 for index in range(8)]
    SETTLED = [20e-6 + index * 1e-7 for index in range(8)]

    def test_converged_op_is_read_directly(self):
        from tilref.benches import OUTPUTS, output_currents
        session = FallbackSession(False, self.METERS, self.SETTLED)
        currents = output_currents(session)
        self.assertEqual([currents[name] for name in OUTPUTS], self.METERS)
        self.assertFalse(any(command.startswith("tran") for command in session.commands))

    def test_fallback_reads_the_settled_transient(self):
        from tilref.benches import OUTPUTS, SETTLE_S, output_currents
        session = FallbackSession(True, self.METERS, self.SETTLED)
        currents = output_currents(session)
        self.assertEqual([currents[name] for name in OUTPUTS], self.SETTLED)
        transients = [command for command in session.commands if command.startswith("tran")]
        self.assertEqual(len(transients), 1)
        self.assertAlmostEqual(float(transients[0].split()[2]), SETTLE_S)

    def test_fallback_without_settled_values_fails(self):
        from tilref.benches import output_currents
        session = FallbackSession(True, self.METERS, None)
        with self.assertRaises(BenchError):
            output_currents(session)
