import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tilref.measure import box_drift_ppm_per_c
from tilref.model import (FitError, draw_shares, fit_knee, fit_ratio, fit_temperature,
                          fit_trim_law, held, knee_shares, largest_error_pct, supply_term)

from tests.helpers import FolderTest, figures

PROJECT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "bench_header.sp"
CELLS = CASES / "model_cells.spice"
OSDI = PROJECT / "build" / "model" / "tilref.osdi"
SWEEP = np.arange(-40.0, 125.0 + 2.5, 5.0)

# the stand-in core of model_cells.spice
A, B, C, G = 2e-4, -3e-6, 1e-8, 0.02

# its outputs against It, and their knees (knee, pinch) in volts
GAINS = {"sink": 2.02, "source": 2.0, "sink1": 2.04, "source1": 1.98, "sink2": 1.97,
         "source2": 2.03, "sink3": 2.02, "source3": 2.0}
KNEES = {"sink": (0.02, 0.05), "source": (0.035, 0.2)}
KNEES.update({f"sink{branch}": (0.025, 0.15) for branch in (1, 2, 3)})
KNEES.update({f"source{branch}": (0.03, 0.3) for branch in (1, 2, 3)})

# knee sweep of a sink like the circuit's at tt: 79% of its current 50 mV from the rail
HEADROOM = np.linspace(0.0, 1.8, 361)
KNEE, PINCH = 0.021, 0.043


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

    def test_draw_shares_known(self):
        # 30 uA with every branch enabled and 12 uA more with all three disabled, on 5 uA
        supply_share, dump_share = draw_shares(30e-6, 42e-6, 5e-6)
        self.assertAlmostEqual(supply_share, 6.0, places=9)
        self.assertAlmostEqual(dump_share, 0.8, places=9)

        # no dump at all is a share of zero, not a failure
        self.assertEqual(draw_shares(30e-6, 30e-6, 5e-6)[1], 0.0)

    def test_draw_shares_refused(self):
        # a circuit that draws less with its branches disabled
        with self.assertRaises(FitError) as caught:
            draw_shares(42e-6, 30e-6, 5e-6)
        self.assertIn("42 uA with every branch enabled", str(caught.exception))
        self.assertIn("30 uA with every branch disabled", str(caught.exception))

        cases = {
            "negative draw": (-1e-6, 5e-6, 5e-6),
            "nan": (30e-6, np.nan, 5e-6),
            "text": ("x", 42e-6, 5e-6),
            "missing": (30e-6, None, 5e-6),
            "dead core": (30e-6, 42e-6, 0.0),
        }
        for name, arguments in cases.items():
            with self.subTest(name):
                with self.assertRaises(FitError):
                    draw_shares(*arguments)

    def test_ratio_known(self):
        codes = [16, 32, 48]
        ratio, residual = fit_ratio(codes, [2.04 * (40 + code) / 72 for code in codes], 40)
        self.assertAlmostEqual(ratio, 2.04, places=9)
        self.assertLess(residual, 1e-9)

        # a branch whose gain grows 1% faster than the law from 16 to 48
        straying = [2.04 * (40 + code) / 72 * (1 + 0.01 * (code - 32) / 32) for code in codes]
        ratio, residual = fit_ratio(codes, straying, 40)
        self.assertAlmostEqual(ratio, 2.04, places=3)
        self.assertGreater(residual, 0.3)

    def test_ratio_garbled(self):
        cases = {
            "one code": ([32, 32, 32], [2.0, 2.0, 2.0], 40),
            "unequal": ([16, 32, 48], [1.0, 2.0], 40),
            "nan": ([16, 32, 48], [1.0, np.nan, 2.0], 40),
            "dead": ([16, 32, 48], [1.0, 0.0, 2.0], 40),
            "trim_a": ([16, 32, 48], [1.0, 1.5, 2.0], 0.0),
        }
        for name, arguments in cases.items():
            with self.subTest(name):
                with self.assertRaises(FitError):
                    fit_ratio(*arguments)

    def test_knee_known_answer(self):
        # a little output resistance past the knee does not move the fit
        current = 9.4e-6 * held(HEADROOM, KNEE, PINCH) * (1 + 1e-3 * HEADROOM)
        knee, pinch, residual = fit_knee(HEADROOM, current)
        self.assertAlmostEqual(knee / KNEE, 1, delta=0.02)
        self.assertAlmostEqual(pinch / PINCH, 1, delta=0.05)
        self.assertLess(residual, 0.05)

        # the circuit's sink holds 73 to 84% at 50 mV, 94.5 to 97.3% at 0.1 V and
        # 99.5% or more at 0.2 V
        shares = knee_shares(HEADROOM, current, [0.05, 0.1, 0.2])
        self.assertTrue(0.73 < shares[0] < 0.84, shares)
        self.assertTrue(0.945 < shares[1] < 0.973, shares)
        self.assertGreater(shares[2], 0.995)

        # a knee twice as wide is told apart
        knee, _, _ = fit_knee(HEADROOM, held(HEADROOM, 2 * KNEE, PINCH))
        self.assertAlmostEqual(knee / (2 * KNEE), 1, delta=0.02)

    def test_knee_of_a_source(self):
        # a soft knee, pinching off 0.2 V from the rail
        knee, pinch, residual = fit_knee(HEADROOM, held(HEADROOM, 0.035, 0.2))
        self.assertAlmostEqual(knee, 0.035, places=4)
        self.assertAlmostEqual(pinch, 0.2, places=3)
        self.assertLess(residual, 0.01)

    def test_knee_garbled(self):
        good = held(HEADROOM, KNEE, PINCH)
        with_nan = good.copy()
        with_nan[20] = np.nan
        cases = {
            "off the rail": (HEADROOM[10:], good[10:]),
            "short of 0.4 V": (HEADROOM[:60], good[:60]),
            "unequal": (HEADROOM, good[:-1]),
            "nan": (HEADROOM, with_nan),
            "falling": (HEADROOM[::-1], good),
            "dead": (HEADROOM, 0 * good),
            "no knee": (HEADROOM, np.ones_like(good)),
            "sparse": (HEADROOM[::40], good[::40]),
            "text": (HEADROOM, ["x"] * HEADROOM.size),
            "empty": ([], []),
        }
        for name, arguments in cases.items():
            with self.subTest(name):
                with self.assertRaises(FitError):
                    fit_knee(*arguments)

    def test_knee_shares(self):
        line = np.linspace(0.0, 1.0, 11)
        shares = knee_shares(line, 1 + line, [0.0, 0.4, 0.05])
        np.testing.assert_allclose(shares, [1 / 1.4, 1.0, 1.05 / 1.4])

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


class ModelBench(FolderTest):

    def test_known_answer(self):
        result = run_model_bench(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)

        self.assertAlmostEqual(values["a_ppm_per_c"], A * 1e6, places=2)
        self.assertAlmostEqual(values["b_ppm_per_c2"], B * 1e6, places=3)
        self.assertAlmostEqual(values["c_ppm_per_c3"], C * 1e6, places=4)
        self.assertAlmostEqual(values["g_pct_per_v"], G * 100, places=2)
        self.assertLess(values["g_spread_pct_per_v"], 1e-3)
        self.assertAlmostEqual(values["trim_a"], 40, places=3)
        for name, gain in GAINS.items():
            self.assertAlmostEqual(values[f"i27_{name}_ua"], 4.25 * gain, places=3, msg=name)
        self.assertLess(values["ratio_residual_pct"], 1e-4)

        # mid-scale reads 8.585 uA at 1.8 V, so e = round(720/8.585 - 40) = 44
        self.assertEqual(values["trim_code"], 44)
        self.assertLess(values["error_pct"], 0.005)
        expected = box_drift_ppm_per_c(SWEEP, curve(SWEEP))
        self.assertAlmostEqual(values["drift_ppm_per_c"], expected, places=1)
        # the circuit is swept every 15 C, which still holds both ends of this curve
        self.assertAlmostEqual(values["circuit_drift_ppm_per_c"], expected, delta=0.5)

        # each output's knee is fitted from the block, so the model follows the circuit
        self.assertLess(abs(values["knee_error_pct"]), 0.1)
        self.assertLess(values["knee_residual_pct"], 0.2)
        for kind in ("sink", "source"):
            for check in (50, 100, 200):
                shares = [held(check / 1000, *knee) / held(0.4, *knee)
                          for name, knee in KNEES.items() if name.startswith(kind)]
                self.assertAlmostEqual(values[f"{kind}_held_{check}mv_pct"], min(shares) * 100,
                                       delta=0.1, msg=f"{kind} at {check} mV")

        # Against 4.25 uA * (40 + 44)/72 of law current, every branch enabled draws the
        # core, the trim (2 law currents), netin (1), the vgp divider (3.6 uA) and three
        # cascode biases (0.3 uA each). Each disabled branch dumps its source current,
        # 1.98, 2.03 and 2.00 law currents.
        base = 4.25 * 84 / 72
        self.assertAlmostEqual(values["supply_share"], 3 + (4.25 + 3.6 + 3 * 0.3) / base,
                               delta=1e-3)
        self.assertAlmostEqual(values["dump_share"], (1.98 + 2.03 + 2.00) / 3, delta=1e-3)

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

    def test_output_without_knee_fails(self):
        # a source that keeps its current up to the rail has no knee to fit
        flat = self.folder / "flat_cells.spice"
        flat.write_text(CELLS.read_text().replace("keep(v(vdd,isrc), 0.035, 0.2)", "1"))
        result = run_model_bench(self.folder, cells=flat)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("source knee", result.stderr)
        self.assertEqual(result.stdout.strip(), "")

    def test_draw_falls_when_disabled(self):
        # branches switched off at their mirror copies draw less when disabled
        switched = self.folder / "switched_cells.spice"
        switched.write_text(CELLS.read_text()
                            .replace("0.3u * v(run)", "0.3u * v(on)")
                            .replace("1e-5 * v(dp) * (v(run) - v(on))", "0"))
        result = run_model_bench(self.folder, cells=switched)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("with every branch enabled and", result.stderr)
        self.assertIn("with every branch disabled", result.stderr)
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


PINS = ("isnk", "isrc", "isnk1", "isrc1", "isnk2", "isrc2", "isnk3", "isrc3")
CARD = {"i27": 5e-6, "a": 1e-3, "b": -1e-5, "c": 0, "supply_share": 4.0, "dump_share": 1.7}
CARD.update({f"g_{pin}": 0.05 - 0.01 * index for index, pin in enumerate(PINS)})
CARD.update({f"ratio_{pin}": 2.0 - 0.05 * index for index, pin in enumerate(PINS)})
CARD.update({f"knee_{pin}": 0.02 + 0.005 * index for index, pin in enumerate(PINS)})
CARD.update({f"pinch_{pin}": 0.05 + 0.02 * index for index, pin in enumerate(PINS)})

MODEL_DECK = """\
* compiled model at one point
.model card tilref_model {card}
Vdd vdd 0 {vdd}
Vpd pd 0 {pd}
{pins}
N1 vdd 0 pd t0 t1 t2 t3 t4 t5 en1 en2 en3 isrc isnk isrc1 isnk1 isrc2 isnk2 isrc3 isnk3 card
.option temp={temp}
.control
op
print {meters} i(vdd)
.endc
.end
"""


class CompiledModel(unittest.TestCase):

    def point(self, word=0, vdd=1.8, pd=0.0, temp=27.0, enables=(1, 1, 1), headroom=0.9):
        """Every output current (positive out of a source, into a sink) and the draw.

        Each output is forced headroom from its rail, sinks above vss and sources
        below vdd.
        """
        lines = [f"Vt{bit} t{bit} 0 {vdd * ((word >> bit) & 1)}" for bit in range(6)]
        lines += [f"Ven{branch} en{branch} 0 {vdd * level}"
                  for branch, level in enumerate(enables, 1)]
        for pin in PINS:
            rail = "0" if pin.startswith("isnk") else "vdd"
            level = headroom if pin.startswith("isnk") else -headroom
            lines.append(f"V{pin} {pin} {rail} {level}")
        card = " ".join(f"{name}={value}" for name, value in CARD.items())
        meters = " ".join(f"i(v{pin})" for pin in PINS)
        with tempfile.TemporaryDirectory() as directory:
            folder = Path(directory)
            deck = folder / "point.sp"
            deck.write_text(MODEL_DECK.format(card=card, vdd=vdd, pd=pd, temp=temp,
                                              pins="\n".join(lines), meters=meters))
            environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init(folder / "init")))
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=60)
        found = {}
        for line in result.stdout.splitlines():
            if "=" in line and line.strip().startswith("i("):
                name, value = line.split("=")
                found[name.strip()[3:-1]] = float(value)
        self.assertEqual(len(found), len(PINS) + 1, result.stdout + result.stderr)

        # A source's current returns to vdd through its forcing source, so Vdd
        # carries the draw alone.
        currents = {pin: -found[pin] if pin.startswith("isnk") else found[pin] for pin in PINS}
        return currents, -found["dd"]

    def law(self, pin, headroom=0.9):
        """An output at mid-scale, 27 C and 1.8 V, forced headroom from its rail."""
        return (CARD["i27"] * CARD[f"ratio_{pin}"]
                * held(headroom, CARD[f"knee_{pin}"], CARD[f"pinch_{pin}"]))

    def test_mid_scale(self):
        currents, draw = self.point()
        for pin in PINS:
            with self.subTest(pin):
                self.assertAlmostEqual(currents[pin], self.law(pin), places=10)
        # every branch enabled draws supply_share alone besides the outputs
        self.assertAlmostEqual(draw, 5e-6 * 4.0, places=10)

    def test_trim_law(self):
        # word 100000 is e = 0, 011111 is e = 63, 000001 is e = 33
        for word, offset in ((0b100000, 0), (0b011111, 63), (0b000001, 33)):
            with self.subTest(word=word):
                currents, _ = self.point(word=word)
                for pin in ("isnk", "isrc2"):
                    self.assertAlmostEqual(currents[pin] / self.law(pin), (40 + offset) / 72,
                                           places=6)

    def test_temperature_and_supply(self):
        currents, _ = self.point(temp=77.0)
        self.assertAlmostEqual(currents["isnk3"] / self.law("isnk3"),
                               1 + 1e-3 * 50 - 1e-5 * 2500, places=6)
        # each output has its own supply term, and the draw follows the main sink's
        currents, draw = self.point(vdd=1.98)
        for pin in PINS:
            with self.subTest(pin):
                self.assertAlmostEqual(currents[pin] / self.law(pin),
                                       1 + CARD[f"g_{pin}"] * 0.18, places=6)
        self.assertAlmostEqual(draw, 5e-6 * 4.0 * (1 + 0.05 * 0.18), places=10)
        _, draw = self.point(vdd=1.98, enables=(1, 0, 1))
        self.assertAlmostEqual(draw, 5e-6 * 5.7 * (1 + 0.05 * 0.18), places=10)

    def test_output_knee(self):
        # the compiled knee is the one the bench fits
        for headroom in (0.02, 0.05, 0.1, 0.2):
            currents, _ = self.point(headroom=headroom)
            for pin in PINS:
                with self.subTest(pin=pin, headroom=headroom):
                    expected = held(headroom, CARD[f"knee_{pin}"], CARD[f"pinch_{pin}"])
                    self.assertAlmostEqual(currents[pin] / self.law(pin, headroom=10.0),
                                           expected, places=6)

        # and no current at the rail
        currents, _ = self.point(headroom=0.0)
        for pin in PINS:
            self.assertLess(abs(currents[pin]), 1e-15, pin)

    def test_enables(self):
        for branch in (1, 2, 3):
            enables = [1, 1, 1]
            enables[branch - 1] = 0
            with self.subTest(off=branch):
                currents, draw = self.point(enables=enables)
                for pin in PINS:
                    if pin.endswith(str(branch)):
                        self.assertLess(abs(currents[pin]), 1e-15, pin)
                    else:
                        self.assertAlmostEqual(currents[pin], self.law(pin), places=10)
                # the disabled branch dumps 1.7 law currents
                self.assertAlmostEqual(draw, 5e-6 * (4.0 + 1.7), places=10)

        # every branch disabled leaves the main outputs and three dumps
        currents, draw = self.point(enables=(0, 0, 0))
        self.assertAlmostEqual(currents["isnk"], self.law("isnk"), places=10)
        self.assertLess(max(abs(currents[pin]) for pin in PINS[2:]), 1e-15)
        self.assertAlmostEqual(draw, 5e-6 * (4.0 + 3 * 1.7), places=10)

        # the dump follows the trim law like the outputs
        _, draw = self.point(word=0b100000, enables=(0, 1, 1))
        self.assertAlmostEqual(draw, 5e-6 * 5.7 * 40 / 72, places=10)

    def test_power_down(self):
        # pd turns every output off, enabled branches too
        currents, draw = self.point(pd=1.8)
        for pin in PINS:
            self.assertLess(abs(currents[pin]), 1e-15, pin)
        self.assertLess(abs(draw), 1e-15)

        # and a disabled branch dumps nothing while pd is high
        for enables in ((1, 0, 1), (0, 0, 0)):
            with self.subTest(enables=enables):
                _, draw = self.point(pd=1.8, enables=enables)
                self.assertLess(abs(draw), 1e-15)


if __name__ == "__main__":
    unittest.main()
