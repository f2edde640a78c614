import tempfile
import unittest
from pathlib import Path

import numpy as np

from design import drift_split
from design.fits import SweepError, read_table

TEMP = np.arange(-40.0, 125.0 + 2.5, 5.0)


def sweeps(replica_slope=0.0, sink_slope=0.0):
    """Core flat at 5 uA, the start-up adds nothing, linear slopes after it."""
    core = np.full(TEMP.size, 5e-6)
    itot = core * (1 + replica_slope * (TEMP - 27))
    attached = {"temp": TEMP, "icore": core + itot, "itot": itot, "itsum": itot * 1.5,
                "isnk": itot * 1.5 * 2 * (1 + sink_slope * (TEMP - 27)), "isrc": itot * 3, "isu": core * 0}
    return attached, dict(attached)


class Split(unittest.TestCase):

    def test_replica_slope_lands_on_its_stage(self):
        values = drift_split.figures(*sweeps(replica_slope=1e-3))
        expected = 1e-3 * 1e6 / (1 + 1e-3 * (TEMP.mean() - 27))
        self.assertAlmostEqual(values["core alone"], 0.0, places=6)
        self.assertAlmostEqual(values["It'/It"], expected, places=3)
        self.assertAlmostEqual(values["trim/It'"], 0.0, places=6)
        self.assertAlmostEqual(values["replica error at 27 C (%)"], 0.0, places=9)
        self.assertAlmostEqual(values["replica error span (%)"], 1e-3 * 165 * 100, places=6)

    def test_sink_slope_lands_on_the_sink_alone(self):
        values = drift_split.figures(*sweeps(sink_slope=-5e-4))
        self.assertGreater(values["sink/trim"], 400)
        self.assertAlmostEqual(values["source/trim"], 0.0, places=6)
        self.assertAlmostEqual(values["It'/It"], 0.0, places=6)

    def test_start_up_leakage_shows_between_the_two_core_figures(self):
        attached, detached = sweeps()
        detached = dict(detached, icore=detached["icore"] * (1 + 2e-4 * (TEMP - 27)))
        values = drift_split.figures(attached, detached)
        self.assertGreater(values["core alone"], 150)
        self.assertAlmostEqual(values["core with start-up"], 0.0, places=6)


class SweepFile(unittest.TestCase):

    def test_garbled_and_missing(self):
        with tempfile.TemporaryDirectory() as directory:
            path = Path(directory) / "sweep.txt"
            with self.assertRaises(SweepError):
                read_table(path, drift_split.COLUMNS)
            path.write_text("-40 1e-6 -40\n" * 10)
            with self.assertRaises(SweepError):
                read_table(path, drift_split.COLUMNS)


if __name__ == "__main__":
    unittest.main()
