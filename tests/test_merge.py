import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from tilref import merge

CASES = Path(__file__).resolve().parent / "cases" / "merge"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            parameters = dict(word.split("=") for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nets, {key: float(value) for key, value in parameters.items()})
    return found


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.text, self.counts = merge.merge((CASES / "fingers.spice").read_text())
        self.devices = devices(self.text)

    def test_alternating_fingers_keep_their_sides(self):
        nets, sizes = self.devices["X0"]
        self.assertEqual(nets, ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"])
        self.assertEqual(sizes, {"l": 16, "ad": 1.5, "pd": 4.5, "as": 4, "ps": 10, "w": 12, "nf": 3})

    def test_other_length_stays_apart(self):
        self.assertEqual(self.devices["X4"][1], {"l": 8, "ad": 1, "pd": 3, "as": 1, "ps": 3, "w": 4, "nf": 1})

    def test_body_side_becomes_the_source(self):
        nets, sizes = self.devices["X5"]
        self.assertEqual(nets[:4], ["a", "g2", "vss", "vss"])
        self.assertEqual(sizes, {"l": 2, "ad": 3002, "pd": 4.001, "as": 1, "ps": 3, "w": 4, "nf": 2})

    def test_dummies_dropped_and_the_rest_kept(self):
        self.assertEqual(sorted(self.devices), ["X0", "X4", "X5", "X7"])
        self.assertIn("X7 a b vss sky130_fd_pr__res_high_po_0p69 l=10", self.text)
        self.assertIn("C0 a vss 1.5e-15", self.text)
        self.assertIn("C1 a b 2.5e-15", self.text)
        self.assertEqual(self.counts, (6, 3, 2))

    def test_subcircuit_kept(self):
        lines = self.text.splitlines()
        self.assertEqual(lines[1], ".subckt cell a b g g2 vss")
        self.assertEqual(lines[-1], ".ends cell")

    def test_suffixes(self):
        self.assertAlmostEqual(merge.number("1.0116k"), 1011.6)
        self.assertAlmostEqual(merge.number("2meg"), 2e6)
        self.assertAlmostEqual(merge.number("3f"), 3e-15)
        self.assertAlmostEqual(merge.number("-1.5e-3"), -1.5e-3)


class BadInput(unittest.TestCase):
    def test_garbled_extractions_fail(self):
        for name in ("no_ends", "empty_parameter", "bad_number", "three_nets", "no_area",
                     "no_mos", "other_element"):
            with self.subTest(name=name):
                with self.assertRaises(merge.MergeError):
                    merge.merge((CASES / f"{name}.spice").read_text())

    def run_main(self, source):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "merged.spice"
            result = subprocess.run([sys.executable, "-m", "tilref.merge", str(source), str(out)],
                                    capture_output=True, text=True)
            return result, out.exists()

    def test_missing_extraction_exits_nonzero(self):
        result, written = self.run_main(CASES / "absent.spice")
        self.assertEqual(result.returncode, 1)
        self.assertFalse(written)

    def test_garbled_extraction_exits_nonzero(self):
        result, written = self.run_main(CASES / "bad_number.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("not a number", result.stderr)
        self.assertFalse(written)

    def test_good_extraction_writes_its_counts(self):
        result, written = self.run_main(CASES / "fingers.spice")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(written)
        self.assertIn("6 MOS fingers into 3 devices, 2 dummies dropped", result.stdout)


if __name__ == "__main__":
    unittest.main()
