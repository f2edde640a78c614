import importlib.util
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from tilref import plots

HAVE_MATPLOTLIB = importlib.util.find_spec("matplotlib") is not None
COMMAND = "signoff sim signoff/tilref.toml drift line compliance startup_ramp1us"
SIM_OUTPUT = "Not a sign-off. Schematic of tilref_network, tilref_branch; runs in build/plots/spec\n"


def write_sweep(path, sweep, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([array for column in columns for array in (sweep, column)])
    np.savetxt(path, table)


def make_run(out):
    """A run folder as signoff sim leaves it, with smooth made-up sweeps."""
    spec = out / "spec"
    lines = ["row,where,value,unit,netlist"]
    temperature = np.arange(-40.0, 126.0, 5.0)
    supply = np.linspace(1.62, 1.98, 19)
    time = np.linspace(0, 105e-6, 200)

    for index, corner in enumerate(plots.CORNERS):
        current = 10e-6 * (1 + 0.01 * index)
        drift = current * (1 - 1e-5 * (temperature - 27) ** 2)
        write_sweep(spec / "drift" / corner / "drift_sweep.txt", temperature,
                    drift, drift, np.full_like(temperature, 0.9))
        write_sweep(spec / "line" / corner / "line_sweep.txt", supply,
                    current * (1 + 0.015 * (supply - 1.8)), current * (1 + 0.014 * (supply - 1.8)))
        voltage = np.linspace(0.0, plots.CORNER_VDD[corner], 50)
        sink = current * (1 + 1e-3 * (voltage - 0.9)) * np.tanh(voltage / 0.05)
        write_sweep(spec / "compliance" / corner / "compliance_sweep.txt", voltage,
                    sink, sink, sink, sink)
        settle = np.where(time > 25e-6, current, 0.0)
        write_sweep(spec / "startup_ramp1us" / corner / "startup_wave.txt", time,
                    *([settle, -settle] * 4))
        lines += [f"drift_sink_corners,{corner},140,ppm/C,schematic",
                  f"line_sink_corners,{corner},1.5,%/V,schematic",
                  f"line_source_corners,{corner},1.4,%/V,schematic",
                  f"sink_compliance_corners,{corner},0.1,%,schematic",
                  f"startup_ramp1us_sink_corners,{corner},24,us,schematic",
                  f"startup_ramp1us_source_corners,{corner},24,us,schematic"]

    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    (out / "command.txt").write_text(f"{COMMAND}\nnokit0\n")
    (out / "sim.txt").write_text(SIM_OUTPUT)


class Plots(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = Path(self.folder.name) / "run"
        self.doc = Path(self.folder.name) / "doc"
        self.doc.mkdir()
        make_run(self.out)

    def tearDown(self):
        self.folder.cleanup()

    def plot(self, *extra):
        return plots.main(["--out", str(self.out), "--doc", str(self.doc), *extra])

    def assertNoPlots(self):
        self.assertEqual(list(self.doc.iterdir()), [])

    @unittest.skipUnless(HAVE_MATPLOTLIB, "matplotlib is not installed, and only make plots needs it")
    def test_plots_written(self):
        self.assertEqual(self.plot("--reuse"), 0)
        names = sorted(path.name for path in self.doc.iterdir())
        self.assertEqual(names, ["tilref_compliance.png", "tilref_drift.png",
                                 "tilref_line.png", "tilref_startup_ramp.png"])
        for path in self.doc.iterdir():
            self.assertLess(path.stat().st_size, plots.SIZE_LIMIT_BYTES)

    def test_missing_sweep(self):
        (self.out / "spec" / "compliance" / "ff_hot" / "compliance_sweep.txt").unlink()
        self.assertEqual(self.plot("--reuse"), 1)
        self.assertNoPlots()

    def test_missing_corner(self):
        folder = self.out / "spec" / "startup_ramp1us" / "ss_cold"
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
        self.assertEqual(self.plot("--reuse"), 1)
        self.assertNoPlots()

    def test_missing_figure(self):
        values = self.out / "spec" / "values.csv"
        lines = values.read_text().splitlines()
        values.write_text("\n".join(line for line in lines if "line_source_corners,tt," not in line))
        self.assertEqual(self.plot("--reuse"), 1)
        self.assertNoPlots()

    def test_garbled_sweep(self):
        path = self.out / "spec" / "drift" / "tt" / "drift_sweep.txt"
        path.write_text(path.read_text().replace("e-06", "e-0x", 1))
        self.assertEqual(self.plot("--reuse"), 1)
        self.assertNoPlots()

    def test_short_sweep(self):
        path = self.out / "spec" / "line" / "tt" / "line_sweep.txt"
        path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
        self.assertEqual(self.plot("--reuse"), 1)
        self.assertNoPlots()

    def test_schematic_core(self):
        (self.out / "sim.txt").write_text(SIM_OUTPUT.replace("tilref_network", "tilref_trim, tilref_network"))
        self.assertEqual(self.plot("--reuse"), 1)
        self.assertNoPlots()

    def test_failed_bench(self):
        tools = Path(self.folder.name) / "bin"
        tools.mkdir()
        fake = tools / "signoff"
        fake.write_text("#!/bin/sh\necho 'line tt: ngspice error'\nexit 1\n")
        fake.chmod(0o755)
        path = f"{tools}{os.pathsep}{os.environ.get('PATH', '')}"
        with mock.patch.dict(os.environ, {"PATH": path}):
            self.assertEqual(self.plot(), 1)
        self.assertNoPlots()


if __name__ == "__main__":
    unittest.main()
