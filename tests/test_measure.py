import math
import unittest

import numpy as np

from tilref.measure import (READ_MAX_A, READ_MIN_A, MeasureError, TrimRefused,
                            box_drift_ppm_per_c, settling_time, trim_bits,
                            trim_code, trim_word)

SWEEP = np.arange(-40.0, 125.0 + 2.5, 5.0)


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


if __name__ == "__main__":
    unittest.main()
