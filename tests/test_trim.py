import subprocess
import sys
import unittest
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent


def run_trim(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "tilref.trim", *arguments], cwd=PROJECT,
        capture_output=True, text=True, timeout=60)


class TrimScript(unittest.TestCase):

    def test_mid_scale_reading(self):
        result = run_trim("10")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("trim = 000000", result.stdout)
        self.assertIn("e = 32", result.stdout)

    def test_low_and_high_readings(self):
        for reading, word, offset in (("7.2", "011100", 60), ("14", "101011", 11)):
            with self.subTest(reading=reading):
                result = run_trim(reading)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertIn(f"trim = {word}", result.stdout)
                self.assertIn(f"e = {offset}", result.stdout)

    def test_refused_readings(self):
        for reading in ("nan", "inf", "0", "6.5", "20", "-10", "abc"):
            with self.subTest(reading=reading):
                result = run_trim(reading)
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn("e =", result.stdout)
                self.assertTrue(result.stderr.strip())

    def test_missing_reading(self):
        self.assertNotEqual(run_trim().returncode, 0)


if __name__ == "__main__":
    unittest.main()
