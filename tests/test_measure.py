import math
import unittest

import numpy as np

from tilref.measure import (READ_MAX_A, READ_MIN_A, MeasureError, TrimRefused,
                            box_drift_ppm_per_c, settling_time, trim_bits,
                            trim_code, trim_law_steps, trim_word)

SWEEP = np.arange(-40.0, 125.0 + 2.5, 5.0)
CODES = np.arange(64)


class BoxDrift(unittest.TestCase):

    def test_linear_known_answer(self):
        current = 10e-6 * (1 + 100e-6 * (SWEEP - 27))
        # mean temperature 42.5 C puts the mean current 0.155% above 10 uA
        expected = 100 / (1 + 100e-6 * 15.5)
        self.assertAlmostEqual(box_drift_ppm_per_c(SWEEP, current), expected, places=6)

    def test_falling_and_negative_currents_give_the_same_box(self):
        rising = 10e-6 * (1 + 100e-6 * (SWEEP - 27))
        falling = rising[::-1].copy()
        reference = box_drift_ppm_per_c(SWEEP, rising)
        self.assertAlmostEqual(box_drift_ppm_per_c(SWEEP, falling), reference, places=9)
        self.assertAlmostEqual(box_drift_ppm_per_c(SWEEP, -rising), reference, places=9)

    def test_extremes_inside_the_range(self):
        temperature = [-40.0, 0.0, 40.0, 80.0, 125.0]
        # max and min sit inside the sweep, in both orders
        for current in ([10.0, 10.2, 10.0, 9.9, 10.0], [10.0, 9.9, 10.0, 10.2, 10.0]):
            expected = 0.3 / 10.02 / 165 * 1e6
            self.assertAlmostEqual(
                box_drift_ppm_per_c(temperature, current), expected, places=6)

    def test_flat_current(self):
        self.assertEqual(box_drift_ppm_per_c(SWEEP, np.full(SWEEP.size, 1e-5)), 0.0)

    def test_garbled_inputs_raise(self):
        current = np.full(SWEEP.size, 1e-5)
        bad = current.copy()
        bad[3] = math.nan
        cases = {
            "nan": (SWEEP, bad),
            "empty": ([], []),
            "one point": ([27.0], [1e-5]),
            "wrong length": (SWEEP, current[:-1]),
            "unsorted": (SWEEP[::-1], current),
            "repeated temperature": ([0.0, 0.0, 10.0], [1.0, 1.0, 1.0]),
            "zero mean": ([0.0, 10.0], [-1.0, 1.0]),
            "text": (SWEEP, ["a"] * SWEEP.size),
            "two-dimensional": ([[0.0, 1.0]], [[1.0, 1.0]]),
        }
        for name, (temperature, values) in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                box_drift_ppm_per_c(temperature, values)


class SettlingTime(unittest.TestCase):

    def test_exponential_from_below(self):
        tau, event = 5e-6, 10e-6
        time = np.arange(0, 100e-6, 10e-9)
        current = np.where(time > event, 1e-5 * (1 - np.exp(-(time - event) / tau)), 0.0)
        self.assertAlmostEqual(
            settling_time(time, current, event, 1e-5) / (tau * math.log(100)), 1, places=3)

    def test_overshoot_uses_the_upper_edge(self):
        tau, event = 5e-6, 10e-6
        time = np.arange(0, 100e-6, 10e-9)
        current = np.where(time > event, 1e-5 * (1 + 0.5 * np.exp(-(time - event) / tau)), 0.0)
        self.assertAlmostEqual(
            settling_time(time, current, event, 1e-5) / (tau * math.log(50)), 1, places=3)

    def test_interpolated_crossing(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        current = [0.0, 5.0, 9.0, 9.95, 10.0]
        self.assertAlmostEqual(
            settling_time(time, current, 0.5, 10.0), 2.0 + 0.9 / 0.95 - 0.5, places=12)

    def test_last_exit_counts_after_ringing(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        current = [0.0, 10.0, 10.5, 10.0, 10.0]
        self.assertAlmostEqual(settling_time(time, current, 0.0, 10.0), 2.8, places=12)

    def test_negative_sign_convention(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        current = [0.0, -5.0, -9.0, -9.95, -10.0]
        self.assertAlmostEqual(
            settling_time(time, current, 0.0, -10.0), 2.0 + 0.9 / 0.95, places=12)

    def test_settled_before_the_event(self):
        self.assertEqual(settling_time([0.0, 1.0, 2.0], [10.0, 10.05, 10.0], 0.5, 10.0), 0.0)

    def test_crossing_before_the_event_clamps_to_zero(self):
        self.assertEqual(settling_time([0.0, 1.0, 2.0], [0.0, 10.0, 10.0], 1.5, 10.0), 0.0)

    def test_unsettled_record_raises(self):
        with self.assertRaises(MeasureError):
            settling_time([0.0, 1.0, 2.0], [0.0, 5.0, 9.8], 0.0, 10.0)

    def test_garbled_inputs_raise(self):
        time = [0.0, 1.0, 2.0, 3.0]
        current = [0.0, 9.0, 10.0, 10.0]
        cases = {
            "nan current": (time, [0.0, math.nan, 10.0, 10.0], 0.0, 10.0),
            "nan time": ([0.0, math.nan, 2.0, 3.0], current, 0.0, 10.0),
            "empty": ([], [], 0.0, 10.0),
            "one sample": ([0.0], [10.0], 0.0, 10.0),
            "wrong length": (time, current[:-1], 0.0, 10.0),
            "unsorted time": ([0.0, 2.0, 1.0, 3.0], current, 0.0, 10.0),
            "nan final": (time, current, 0.0, math.nan),
            "zero final": (time, current, 0.0, 0.0),
            "nan event": (time, current, math.nan, 10.0),
            "event after the record": (time, current, 5.0, 10.0),
            "text": (time, ["a", "b", "c", "d"], 0.0, 10.0),
        }
        for name, (t, i, event, final) in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                settling_time(t, i, event, final)


class TrimCode(unittest.TestCase):

    def test_known_codes(self):
        cases = [(10e-6, 32, 0b000000), (7e-6, 63, 0b011111),
                 (18e-6, 0, 0b100000), (13.9e-6, 12, 0b101100),
                 (8.585e-6, 44, 0b001100)]
        for reading, offset, word in cases:
            with self.subTest(reading=reading):
                self.assertEqual(trim_code(reading), offset)
                self.assertEqual(trim_word(offset), word)

    def test_pins_lsb_first(self):
        self.assertEqual(trim_bits(33), [1, 0, 0, 0, 0, 0])
        self.assertEqual(trim_bits(0), [0, 0, 0, 0, 0, 1])
        self.assertEqual(trim_bits(32), [0] * 6)

    def test_trimmed_current_within_half_a_step(self):
        for reading in np.linspace(7e-6, 18e-6, 221):
            offset = trim_code(reading)
            trimmed = reading * (40 + offset) / 72
            self.assertLessEqual(abs(trimmed - 10e-6), reading / 72 / 2 * (1 + 1e-9))

    def test_range_bounds(self):
        self.assertAlmostEqual(READ_MIN_A, 720e-6 / 103.5, delta=1e-15)
        self.assertAlmostEqual(READ_MAX_A, 720e-6 / 39.5, delta=1e-15)
        self.assertEqual(trim_code(6.96e-6), 63)
        self.assertEqual(trim_code(18.22e-6), 0)
        for reading in (6.95e-6, 18.24e-6):
            with self.subTest(reading=reading), self.assertRaises(TrimRefused):
                trim_code(reading)

    def test_refusals(self):
        for reading in (math.nan, math.inf, -math.inf, 0.0, 6.5e-6, 20e-6, -10e-6,
                        "abc", None):
            with self.subTest(reading=reading), self.assertRaises(TrimRefused):
                trim_code(reading)

    def test_offset_outside_the_code_raises(self):
        for offset in (-1, 64, 32.0, True):
            with self.subTest(offset=offset), self.assertRaises(MeasureError):
                trim_word(offset)


def law_from_steps(steps_pct, start=5e-6):
    return start + np.concatenate([[0.0], np.cumsum(steps_pct)]) * 1e-7


class TrimLawSteps(unittest.TestCase):

    def test_linear_known_answer(self):
        # 8.5 uA at mid-scale, so one step is 8.5 / 72 uA
        current = 8.5e-6 * (40 + CODES) / 72
        steps = trim_law_steps(CODES, current)
        self.assertAlmostEqual(steps["largest_step_pct"], 850 / 72 / 10, places=9)
        self.assertAlmostEqual(steps["smallest_step_pct"], 850 / 72 / 10, places=9)
        self.assertAlmostEqual(steps["largest_relative_step_pct"], 100 / 40, places=9)

    def test_reversed_step(self):
        current = 8.5e-6 * (40 + CODES) / 72
        current[[20, 21]] = current[[21, 20]]
        steps = trim_law_steps(CODES, current)
        self.assertAlmostEqual(steps["smallest_step_pct"], -850 / 72 / 10, places=9)
        self.assertAlmostEqual(steps["largest_step_pct"], 2 * 850 / 72 / 10, places=9)

    def test_worst_at_either_end(self):
        for name, position in (("start", 0), ("end", -1)):
            with self.subTest(name):
                large = np.full(63, 1.2)
                large[position] = 1.9
                steps = trim_law_steps(CODES, law_from_steps(large))
                self.assertAlmostEqual(steps["largest_step_pct"], 1.9, places=9)
                self.assertAlmostEqual(steps["smallest_step_pct"], 1.2, places=9)

                small = np.full(63, 1.2)
                small[position] = -0.3
                steps = trim_law_steps(CODES, law_from_steps(small))
                self.assertAlmostEqual(steps["largest_step_pct"], 1.2, places=9)
                self.assertAlmostEqual(steps["smallest_step_pct"], -0.3, places=9)

    def test_relative_step_uses_the_lower_code(self):
        steps = np.full(63, 1.0)
        steps[-1] = 3.0
        current = law_from_steps(steps)
        # 3.0% of 10 uA on 11.2 uA, above the 2% of the first step on 5 uA
        expected = 3e-7 / current[-2] * 100
        self.assertAlmostEqual(
            trim_law_steps(CODES, current)["largest_relative_step_pct"], expected, places=9)

    def test_garbled_inputs_raise(self):
        current = 8.5e-6 * (40 + CODES) / 72
        swapped = CODES.copy()
        swapped[[3, 4]] = swapped[[4, 3]]
        with_nan = current.copy()
        with_nan[10] = math.nan
        with_inf = current.copy()
        with_inf[63] = math.inf
        dead = np.zeros(64)
        # zero-current state, rising by 1 nA a code through leakage
        collapsed = 0.1e-6 + 1e-9 * CODES
        negative = -current
        cases = {
            "missing code": (np.delete(CODES, 32), np.delete(current, 32)),
            "missing current": (CODES, current[:-1]),
            "extra code": (np.arange(65), 8.5e-6 * (40 + np.arange(65)) / 72),
            "codes out of order": (swapped, current),
            "codes from one": (CODES + 1, current),
            "nan": (CODES, with_nan),
            "inf": (CODES, with_inf),
            "dead output": (CODES, dead),
            "collapsed core": (CODES, collapsed),
            "negative output": (CODES, negative),
            "empty": ([], []),
            "text": (CODES, ["a"] * 64),
        }
        for name, (codes, values) in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                trim_law_steps(codes, values)


if __name__ == "__main__":
    unittest.main()
