import math
import pathlib
import tempfile
import unittest

import numpy as np

from design import core_design, fits
from design import relations as rel
from design.relations import DesignRefused

CASES = pathlib.Path(__file__).resolve().parent / "cases"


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


class SecondOrder(unittest.TestCase):
    def test_added_terms_known_answer(self):
        # m = 1 and a1 = a5 = a2 = 1 give x = 1, y = 1.5, z = 2.5, so with these first-order
        # coefficients A = -10.5e-3 and B = -6.5e-3, and the added terms are
        # 2 kk_VTn - (21/13) 2 kk_R1 = -4e-6 - 6.4615e-6
        m, x, a2 = 1.0, rel.x_term(1.0, 1.0, 1.0, 1.0), 1.0
        first = dict(k_mun=-5e-3, k_munmun=1.4e-5, k_VTn=-2e-3, k_R1=5e-4, k_m_value=-1e-3, k_mm_value=1e-6)
        top, bottom = rel.first_order_factors(m, x, a2, -5e-3, -2e-3, 5e-4, -1e-3)
        self.assertAlmostEqual(top, -10.5e-3, places=15)
        self.assertAlmostEqual(bottom, -6.5e-3, places=15)
        thesis = rel.second_order(m, x, a2, kk_VTn=0.0, kk_R1=0.0, **first)
        completed = rel.second_order(m, x, a2, kk_VTn=-2e-6, kk_R1=2e-6, **first)
        self.assertAlmostEqual((completed - thesis) * 1e6, -4.0 - 4.0 * 21 / 13, places=9)
        only_vt = rel.second_order(m, x, a2, kk_VTn=-2e-6, kk_R1=0.0, **first)
        self.assertAlmostEqual((only_vt - thesis) * 1e6, -4.0, places=9)

    def test_curvature_against_the_loop(self):
        # Solve (4.4) for It at each temperature with every coefficient of the kit's order,
        # R1 set by (4.13) at 27 C, and compare d2 ln It/dT2 there with k_ItIt.
        k_mu, kk_mu, k_VT, kk_VT = -5.4e-3, 13.7e-6, -2.37e-3, -2.0e-6
        k_R, kk_R, k_m, kk_m = 5.07e-4, 2.18e-6, -8.9e-4, 1.1e-6
        m0, a1, a5, a2, mu0, VT0 = 1.2, 0.5, 0.5, 1.6, 2.2e-4, 0.347
        x0 = rel.x_term(m0, a1, a5, a2)
        top, bottom = rel.first_order_factors(m0, x0, a2, k_mu, k_VT, k_R, k_m)
        D = VT0 * top / bottom
        It0 = (D - VT0) ** 2 * (1 + m0) * mu0 / (2 * x0 ** 2)
        R10 = rel.r1_first_order(m0, It0, VT0, x0, a2, k_mu, k_VT, k_R, k_m)
        self.assertAlmostEqual(rel.lower_loop(It0, m0, mu0, a1, a5, a2, VT0, R10), 0.0, places=12)

        def at(value, k, kk, delta):
            return value * math.exp(k * delta + 0.5 * kk * delta ** 2)

        def log_It(delta):
            m = at(m0, k_m, kk_m, delta)
            a = m / (1 + m) * at(R10, k_R, kk_R, delta)
            b = math.sqrt(2 / ((1 + m) * at(mu0, k_mu, kk_mu, delta))) * rel.x_term(m, a1, a5, a2)
            root = (b + math.sqrt(b * b + 4 * a * at(VT0, k_VT, kk_VT, delta))) / (2 * a)
            return 2 * math.log(root)

        step = 0.5
        self.assertAlmostEqual((log_It(step) - log_It(-step)) / (2 * step), 0.0, delta=1e-8)
        numeric = (log_It(step) - 2 * log_It(0) + log_It(-step)) / step ** 2
        residual = rel.second_order(m0, x0, a2, k_mu, kk_mu, k_VT, kk_VT, k_R, kk_R, k_m, kk_m)
        self.assertAlmostEqual(rel.k_itit(residual, top, bottom) / numeric, 1.0, delta=1e-4)

        # the thesis's condition alone is far off on the same case
        thesis = rel.second_order(m0, x0, a2, k_mu, kk_mu, k_VT, 0.0, k_R, 0.0, k_m, kk_m)
        self.assertGreater(abs(rel.k_itit(thesis, top, bottom) / numeric - 1), 1.0)

    def test_curvature_box(self):
        # k_ItIt = -4 ppm/C^2 peaking at 27 C drops 0.5*4e-6*98^2 = 1.92% by 125 C
        expected = 0.5 * 4e-6 * 98 ** 2 / 165 * 1e6
        box = core_design.curvature_box_ppm(-4e-6, 27.0)
        self.assertAlmostEqual(box / expected, 1.0, delta=0.011)
        centred = 0.5 * 4e-6 * 82.5 ** 2 / 165 * 1e6
        self.assertAlmostEqual(core_design.curvature_box_ppm(-4e-6) / centred, 1.0, delta=0.011)

    def fit(self, kk_VTn, kk_R1):
        # the kit's coefficients at tt, as the design code fits them
        return {"VTn": (0.3474, -2.3676e-3, kk_VTn), "betaa_M1": (1.082e-4, -5.3946e-3, 13.741e-6),
                "betaa_M3": (3.397e-4, -3.9849e-3, 16.659e-6), "R1": (2.44e5, 5.068e-4, kk_R1),
                "R3": (2.312e4, 5.009e-4, 2.161e-6)}

    def test_seed_finds_the_thesis_root(self):
        # without the added terms (4.22) has roots near m = 0.96 and 1.42 at sigma = 2
        design = core_design.seed(self.fit(0.0, 0.0))
        self.assertLess(abs(design["residual"]), 1e-10)
        self.assertTrue(0.9 < design["m"] < 1.0 or 1.35 < design["m"] < 1.5, design["m"])
        self.assertLess(abs(design["k_ItIt"]), 1e-10)

    def test_seed_reports_the_least_residual(self):
        design = core_design.seed(self.fit(-2.0e-6, 2.18e-6))
        self.assertLess(design["residual"], -1e-6)
        magnitudes = [abs(residual) for _, residual, _, _ in design["search"]]
        self.assertLessEqual(abs(design["residual"]), min(magnitudes) + 1e-12)
        self.assertAlmostEqual(design["k_ItIt"], rel.k_itit(design["residual"], design["A"], design["B"]),
                               places=15)
        self.assertAlmostEqual(design["term_VTn"], -4.0e-6, places=15)
        self.assertAlmostEqual(design["term_R1"], -design["A"] / design["B"] * 4.36e-6, places=15)


class NetlistSizes(unittest.TestCase):
    def test_single_resistors(self):
        sizes = core_design.netlist_sizes(CASES / "core_single.spice")
        self.assertEqual((sizes["lr1"], sizes["nr1"], sizes["wr1"]), (750.0, 1, 1.0))
        self.assertEqual((sizes["lr3"], sizes["nr3"], sizes["wr3"]), (70.0, 1, 1.0))

    def test_committed_core(self):
        sizes = core_design.netlist_sizes(core_design.CORE_NETLIST)
        self.assertGreater(sizes["lr1"], sizes["lr3"])

    def test_chains(self):
        sizes = core_design.netlist_sizes(CASES / "core_chain.spice")
        self.assertEqual((sizes["lr1"], sizes["nr1"], sizes["wr1"]), (75.0, 3, 1.41))
        self.assertEqual((sizes["lr3"], sizes["nr3"], sizes["wr3"]), (60.0, 2, 1.41))
        self.assertEqual((sizes["w2"], sizes["l2"]), (32.0, 8.0))

    def test_bad_chains_refused(self):
        text = (CASES / "core_chain.spice").read_text()
        cases = {
            "unequal": text.replace("XR1_2 nr1_1 nr1_2 vss sky130_fd_pr__res_high_po_1p41 l=25",
                                    "XR1_2 nr1_1 nr1_2 vss sky130_fd_pr__res_high_po_1p41 l=20"),
            "broken": text.replace("XR1_3 nr1_2 vss", "XR1_3 nr1_9 vss"),
            "wrong end": text.replace("XR3_2 nr3_1 ns3 vss", "XR3_2 nr3_1 ns3r vss"),
            "gap": text.replace("XR1_3 ", "XR1_4 "),
            "mixed": text.replace("XR1_1 ", "XR1 "),
            "replica": text.replace("XR3r_2 nr3r_1 ns3r vss sky130_fd_pr__res_high_po_1p41 l=30",
                                    "XR3r_2 nr3r_1 ns3r vss sky130_fd_pr__res_high_po_1p41 l=31"),
            "other device": text.replace("XR1_2 nr1_1 nr1_2 vss sky130_fd_pr__res_high_po_1p41",
                                         "XR1_2 nr1_1 nr1_2 vss sky130_fd_pr__res_xhigh_po_1p41"),
            "missing R3": "\n".join(line for line in text.splitlines() if not line.startswith("XR3_")),
        }
        folder = pathlib.Path(tempfile.mkdtemp())
        for name, broken in cases.items():
            with self.subTest(name):
                path = folder / "core.spice"
                path.write_text(broken)
                with self.assertRaises(DesignRefused):
                    core_design.netlist_sizes(path)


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
