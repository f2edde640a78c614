import math
import pathlib
import tempfile
import unittest

import numpy as np

from design import core_design, fits
from design import relations as rel
from design.relations import DesignRefused


class UpperMirror(unittest.TestCase):
    def test_r3_known_answer(self):
        # sqrt(2*2) - 1 = 1, so R3 = 1/sqrt(1 uA * 1e-4 * 100) = 10 kOhm
        self.assertAlmostEqual(rel.r3_upper(2.0, 2.0, 1e-6, 1e-4, 100.0), 1e4, places=6)

    def test_refuses_sigma_m_at_or_below_one(self):
        for sigma, m in [(1.0, 1.0), (0.5, 1.5), (2.0, 0.4)]:
            with self.assertRaises(DesignRefused):
                rel.r3_upper(sigma, m, 1e-6, 1e-4, 100.0)
            with self.assertRaises(DesignRefused):
                rel.k_m(sigma, m, -4e-3, 5e-4)

    def test_k_m_known_answer_and_sign(self):
        # fraction (2 - 1)/(2 + 1*2/3) = 0.375
        self.assertAlmostEqual(rel.k_m(2.0, 2.0, -4e-3, 5e-4), -1.125e-3, places=12)
        self.assertLess(rel.k_m(2.0, 1.2, -4.4e-3, 5e-4), 0)
        self.assertGreater(rel.k_m(2.0, 1.2, -1e-3, 1e-3), 0)

    def test_k_mm_reduces_to_its_parts(self):
        # with no first-order terms only the second-order coefficients remain
        self.assertAlmostEqual(rel.k_mm(2.0, 2.0, 0.0, 0.0, 1e-5, 0.0), 0.375 * 1e-5, places=15)


class LowerLoop(unittest.TestCase):
    def test_residual_vanishes_at_constructed_point(self):
        It, m, k, a1, a5, a2, VTn = 5e-6, 1.2, 2e-4, 0.5, 0.5, 2.0, 0.34
        x = rel.x_term(m, a1, a5, a2)
        R1 = (math.sqrt(2 * It / ((1 + m) * k)) * x + VTn) * (1 + m) / (m * It)
        self.assertAlmostEqual(rel.lower_loop(It, m, k, a1, a5, a2, VTn, R1), 0.0, places=12)
        self.assertGreater(rel.lower_loop(It, m, k, a1, a5, a2, VTn, 0.5 * R1), 0.1)

    def test_first_order_r1_known_answer(self):
        # with k_m = 0, R1 = (1+m)/m * VTn/It * (k_mu + 2 k_VT)/(k_mu + 2 k_R)
        R1 = rel.r1_first_order(1.0, 5e-6, 0.3, 2.0, 1.0, -5e-3, -2e-3, 5e-4, 0.0)
        self.assertAlmostEqual(R1, 2 * 0.3 / 5e-6 * (-9e-3) / (-4e-3), places=3)


class Headroom(unittest.TestCase):
    def test_refuses_over_limit(self):
        with self.assertRaises(DesignRefused):
            core_design.check_headroom(dict(branch1=1.40, branch2=1.52))
        with self.assertRaises(DesignRefused):
            core_design.check_headroom(dict(branch1=1.52, branch2=1.40))
        core_design.check_headroom(dict(branch1=1.45, branch2=1.49))


class Fits(unittest.TestCase):
    def test_coefficients_known_answer(self):
        temperature = np.arange(-40.0, 126.0, 5.0)
        delta = temperature - fits.T0
        value = 0.4 * (1 - 2e-3 * delta + 3e-6 * delta ** 2)
        v0, k1, k2 = fits.coefficients(temperature, value)
        self.assertAlmostEqual(v0, 0.4, places=9)
        self.assertAlmostEqual(k1, -2e-3, places=9)
        self.assertAlmostEqual(k2, 6e-6 - 4e-6, places=10)

    def test_square_law_recovers_threshold(self):
        threshold, beta_a, current = 0.42, 1e-4, 2e-6
        vgs_a = threshold + math.sqrt(2 * current / 2 / beta_a)
        vgs_b = threshold + math.sqrt(2 * 2 * current / beta_a)
        found_threshold, found_beta = fits.square_law(vgs_a, vgs_b, current)
        self.assertAlmostEqual(found_threshold, threshold, places=9)
        self.assertAlmostEqual(found_beta / beta_a, 1.0, places=9)
        with self.assertRaises(fits.SweepError):
            fits.square_law(vgs_b, vgs_a, current)


class GarbledSweep(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = pathlib.Path(folder) / "sweep.txt"
        path.write_text(text)
        return path

    def good_rows(self, count=8):
        rows = []
        for index in range(count):
            temp = -40.0 + 5 * index
            rows.append(" ".join(f"{temp} {0.5 + 0.001 * column}" for column in range(len(fits.COLUMNS))))
        return rows

    def test_good_file_reads(self):
        table = fits.read_sweep(self.write("\n".join(self.good_rows()) + "\n"))
        self.assertEqual(len(table["temp"]), 8)
        self.assertAlmostEqual(table["vr3"][0], 0.509)

    def test_missing_file_fails(self):
        with self.assertRaises(fits.SweepError):
            fits.read_sweep(pathlib.Path(tempfile.mkdtemp()) / "sweep.txt")

    def test_text_in_a_row_fails(self):
        rows = self.good_rows()
        rows[3] = rows[3].replace("0.5", "nan-ish", 1)
        with self.assertRaises(fits.SweepError):
            fits.read_sweep(self.write("\n".join(rows)))

    def test_short_row_fails(self):
        rows = self.good_rows()
        rows[2] = " ".join(rows[2].split()[:-2])
        with self.assertRaises(fits.SweepError):
            fits.read_sweep(self.write("\n".join(rows)))

    def test_non_finite_fails(self):
        rows = self.good_rows()
        fields = rows[4].split()
        fields[3] = "nan"
        rows[4] = " ".join(fields)
        with self.assertRaises(fits.SweepError):
            fits.read_sweep(self.write("\n".join(rows)))

    def test_unsorted_temperature_fails(self):
        rows = self.good_rows()
        rows[1], rows[2] = rows[2], rows[1]
        with self.assertRaises(fits.SweepError):
            fits.read_sweep(self.write("\n".join(rows)))


if __name__ == "__main__":
    unittest.main()
