import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tilref.measure import box_drift_ppm_per_c
from tilref.model import (FitError, fit_temperature, fit_trim_law, largest_error_pct,
                          supply_term)

from tests.helpers import figures

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "bench_header.sp"
CELLS = CASES / "model_cells.spice"
OSDI = PROJECT / "build" / "model" / "tilref.osdi"
SWEEP = np.arange(-40.0, 125.0 + 2.5, 5.0)

# the stand-in core of model_cells.spice
A, B, C, G = 2e-4, -3e-6, 1e-8, 0.02


def curve(temperature, a=A, b=B, c=C):
    delta = np.asarray(temperature) - 27.0
    return 1 + a * delta + b * delta ** 2 + c * delta ** 3


def spice_init(folder):
    """A .spiceinit that loads the compiled model, as signoff's does."""
    if not OSDI.is_file():
        raise AssertionError(f"{OSDI} is missing; run make model first")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\nosdi '{OSDI}'\n")
    return folder


class Fits(unittest.TestCase):

    def test_temperature_known_polynomial(self):
        (a, b, c), residual = fit_temperature(SWEEP, 7e-6 * curve(SWEEP), 7e-6)
        self.assertAlmostEqual(a / A, 1, places=6)
        self.assertAlmostEqual(b / B, 1, places=6)
        self.assertAlmostEqual(c / C, 1, places=5)
        self.assertLess(residual, 1e-6)

    def test_temperature_swapped_signs(self):
        (a, b, c), _ = fit_temperature(SWEEP, curve(SWEEP, -A, -B, -C), 1.0)
        self.assertAlmostEqual(a / A, -1, places=6)
        self.assertAlmostEqual(b / B, -1, places=6)
        self.assertAlmostEqual(c / C, -1, places=5)

    def test_temperature_reference_scales(self):
        # a reference twice too large leaves a constant the form cannot take
        (a, _, _), residual = fit_temperature(SWEEP, curve(SWEEP), 2.0)
        self.assertGreater(residual, 10)
        self.assertNotAlmostEqual(a / A, 1, places=1)

    def test_temperature_residual_of_a_kink(self):
        _, residual = fit_temperature(SWEEP, 1 + 1e-3 * np.abs(SWEEP - 27), 1.0)
        self.assertGreater(residual, 1)

    def test_temperature_garbled(self):
        good = curve(SWEEP)
        with_nan = good.copy()
        with_nan[3] = np.nan
        cases = {
            "short": (SWEEP[:4], good[:4], 1.0),
            "unequal": (SWEEP, good[:-1], 1.0),
            "nan": (SWEEP, with_nan, 1.0),
            "falling": (SWEEP[::-1], good, 1.0),
            "one side of 27 C": (SWEEP[SWEEP > 30], good[SWEEP > 30], 1.0),
            "dead": (SWEEP, 0 * good, 1.0),
            "reference": (SWEEP, good, 0.0),
            "text": (SWEEP, ["x"] * SWEEP.size, 1.0),
            "empty": ([], [], 1.0),
        }
        for name, arguments in cases.items():
            with self.subTest(name):
                with self.assertRaises(FitError):
                    fit_temperature(*arguments)

    def test_trim_law_known(self):
        codes = [16, 32, 48]
        gains = [2 * (40 + code) / 72 for code in codes]
        trim_a, mid, residual = fit_trim_law(codes, gains)
        self.assertAlmostEqual(trim_a, 40, places=9)
        self.assertAlmostEqual(mid, 2.0, places=9)
        self.assertLess(residual, 1e-9)

        # a law through zero at e = -20 is not taken for 40
        trim_a, _, _ = fit_trim_law(codes, [(20 + code) for code in codes])
        self.assertAlmostEqual(trim_a, 20, places=9)

    def test_trim_law_garbled(self):
        cases = {
            "two codes": ([16, 48], [1.0, 2.0]),
            "repeated code": ([16, 16, 48], [1.0, 1.0, 2.0]),
            "falling": ([16, 32, 48], [3.0, 2.0, 1.0]),
            "unequal": ([16, 32, 48], [1.0, 2.0]),
            "nan": ([16, 32, 48], [1.0, np.nan, 2.0]),
            "dead": ([16, 32, 48], [0.0, 0.0, 0.0]),
        }
        for name, arguments in cases.items():
            with self.subTest(name):
                with self.assertRaises(FitError):
                    fit_trim_law(*arguments)

    def test_supply_term(self):
        self.assertAlmostEqual(supply_term([1.62, 1.98], [1 - 0.18 * G, 1 + 0.18 * G]), G)
        self.assertAlmostEqual(supply_term([1.62, 1.98], [1 + 0.18 * G, 1 - 0.18 * G]), -G)
        for name, arguments in (("reversed", ([1.98, 1.62], [1.0, 1.0])),
                                ("three points", ([1.62, 1.8, 1.98], [1.0, 1.0, 1.0])),
                                ("dead", ([1.62, 1.98], [0.0, 1.0]))):
            with self.subTest(name):
                with self.assertRaises(FitError):
                    supply_term(*arguments)

    def test_largest_error_either_order(self):
        circuit = [1.0, 1.0, 1.0]
        self.assertAlmostEqual(largest_error_pct([1.003, 0.99, 1.0], circuit), -1.0)
        self.assertAlmostEqual(largest_error_pct([1.0, 0.997, 1.02], circuit), 2.0)
        self.assertAlmostEqual(largest_error_pct([1.02, 0.997, 1.0], circuit), 2.0)
        with self.assertRaises(FitError):
            largest_error_pct([1.0, 1.0], circuit)
        with self.assertRaises(FitError):
            largest_error_pct([1.0, 1.0, 1.0], [1.0, 0.0, 1.0])


def run_model_bench(folder, cells=CELLS, init=True, **overrides):
    environment = dict(os.environ, SIGNOFF_HEADER=str(HEADER), SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(folder / "run"), SIGNOFF_CORNER="ss_cold",
                       SIGNOFF_VDD="1.62", SIGNOFF_TEMP="-40", SIGNOFF_SEED="")
    environment["SPICE_USERINIT_DIR"] = str(
        spice_init(folder / "init") if init else PROJECT)
    environment.update(overrides)
    return subprocess.run(
        [sys.executable, "-m", "tilref.model"], cwd=PROJECT, env=environment,
        capture_output=True, text=True, timeout=300)


class ModelBench(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def test_known_answer(self):
        result = run_model_bench(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)

        self.assertAlmostEqual(values["a_ppm_per_c"], A * 1e6, places=2)
        self.assertAlmostEqual(values["b_ppm_per_c2"], B * 1e6, places=3)
        self.assertAlmostEqual(values["c_ppm_per_c3"], C * 1e6, places=4)
        self.assertAlmostEqual(values["g_pct_per_v"], G * 100, places=2)
        self.assertAlmostEqual(values["trim_a"], 40, places=3)
        self.assertAlmostEqual(values["i27_sink_ua"], 4.25 * 2 * 1.01, places=3)
        self.assertAlmostEqual(values["i27_source_ua"], 4.25 * 2, places=3)

        # mid-scale reads 8.585 uA at 1.8 V, so e = round(720/8.585 - 40) = 44
        self.assertEqual(values["trim_code"], 44)
        self.assertLess(values["error_pct"], 0.005)
        expected = box_drift_ppm_per_c(SWEEP, curve(SWEEP))
        self.assertAlmostEqual(values["drift_ppm_per_c"], expected, places=1)
        self.assertAlmostEqual(values["circuit_drift_ppm_per_c"], expected, places=1)

    def test_mirror_drift_is_an_error(self):
        # the model has no temperature term of the mirror, so it reads low when hot
        drifting = self.folder / "drifting_cells.spice"
        drifting.write_text(CELLS.read_text().replace("(1 + 0*(temper-27))",
                                                      "(1 + 1e-4*(temper-27))"))
        result = run_model_bench(self.folder, cells=drifting)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["temperature_error_pct"],
                               (1 / (1 + 1e-4 * 98) - 1) * 100, places=2)
        self.assertAlmostEqual(values["error_pct"], 0.9705, places=2)

    def test_missed_fit_fails(self):
        kinked = self.folder / "kinked_cells.spice"
        kinked.write_text(CELLS.read_text().replace(
            "4.25u * (1 +", "4.25u * (1 + 3e-4*abs(temper-27) +"))
        result = run_model_bench(self.folder, cells=kinked)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("temperature fit leaves", result.stderr)
        self.assertEqual(result.stdout.strip(), "")

    def test_simulation_failure(self):
        broken = self.folder / "broken_cells.spice"
        broken.write_text(CELLS.read_text().replace(
            ".ends tilref_trim", "Xstray vdd vss nokit_cell\n.ends tilref_trim"))
        result = run_model_bench(self.folder, cells=broken)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ngspice", result.stderr)
        self.assertEqual(result.stdout.strip(), "")

    def test_model_not_loaded(self):
        result = run_model_bench(self.folder, init=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")

    def test_mismatch_sample_is_refused(self):
        result = run_model_bench(self.folder, SIGNOFF_SEED="7")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("process corners only", result.stderr)
        self.assertEqual(result.stdout.strip(), "")

    def test_dead_core(self):
        dead = self.folder / "dead_cells.spice"
        dead.write_text(CELLS.read_text().replace("4.25u *", "0 *"))
        result = run_model_bench(self.folder, cells=dead)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("core block carries", result.stderr)

    def test_missing_environment(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            with self.subTest(name):
                result = run_model_bench(self.folder, **{name: ""})
                self.assertNotEqual(result.returncode, 0)
                self.assertIn(name, result.stderr)


MODEL_DECK = """\
* compiled model at one point
.model card tilref_model i27_sink=10u i27_source=9u a=1e-3 b=-1e-5 c=0 g=0.05
Vdd vdd 0 {vdd}
Vpd pd 0 {pd}
{trims}
Vsnk vdd nsnk 0
Rsnk nsnk isnk {load}
Vsrc nsrc 0 0
Rsrc isrc nsrc {load}
N1 vdd 0 pd t0 t1 t2 t3 t4 t5 isrc isnk card
.option temp={temp}
.control
op
print i(vsnk) i(vsrc) i(vdd)
.endc
.end
"""


class CompiledModel(unittest.TestCase):

    def point(self, word=0, vdd=1.8, pd=0.0, temp=27.0, load="50k"):
        levels = "\n".join(f"Vt{bit} t{bit} 0 {vdd * ((word >> bit) & 1)}" for bit in range(6))
        with tempfile.TemporaryDirectory() as directory:
            folder = Path(directory)
            deck = folder / "point.sp"
            deck.write_text(MODEL_DECK.format(vdd=vdd, pd=pd, trims=levels, temp=temp,
                                              load=load))
            environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init(folder / "init")))
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=60)
        found = {}
        for line in result.stdout.splitlines():
            if "=" in line and line.strip().startswith("i("):
                name, value = line.split("=")
                found[name.strip()] = float(value)
        self.assertEqual(len(found), 3, result.stdout + result.stderr)
        return found["i(vsnk)"], found["i(vsrc)"], -found["i(vdd)"]

    def test_mid_scale(self):
        sink, source, supply = self.point()
        self.assertAlmostEqual(sink, 10e-6, places=10)
        self.assertAlmostEqual(source, 9e-6, places=10)
        # the draw besides the outputs is twice the sink
        self.assertAlmostEqual(supply, 9e-6 + 3 * 10e-6, places=10)

    def test_trim_law(self):
        # word 100000 is e = 0, 011111 is e = 63, 000001 is e = 33
        for word, offset in ((0b100000, 0), (0b011111, 63), (0b000001, 33)):
            with self.subTest(word=word):
                sink, _, _ = self.point(word=word)
                self.assertAlmostEqual(sink / 10e-6, (40 + offset) / 72, places=6)

    def test_temperature_and_supply(self):
        sink, _, _ = self.point(temp=77.0)
        self.assertAlmostEqual(sink / 10e-6, 1 + 1e-3 * 50 - 1e-5 * 2500, places=6)
        sink, _, _ = self.point(vdd=1.98)
        self.assertAlmostEqual(sink / 10e-6, 1 + 0.05 * 0.18, places=6)

    def test_output_knee(self):
        # 1 MOhm leaves the outputs no room, so each settles where its knee meets the load
        sink, source, _ = self.point(load="1meg")
        self.assertLess(sink, 1.8 / 1e6)
        self.assertGreater(sink, 1.0e-6)
        self.assertLess(source, 1.8 / 1e6)

    def test_power_down(self):
        sink, source, supply = self.point(pd=1.8)
        self.assertLess(abs(sink), 1e-15)
        self.assertLess(abs(source), 1e-15)
        self.assertLess(abs(supply), 1e-15)


if __name__ == "__main__":
    unittest.main()
