import shutil
import tempfile
import unittest
from pathlib import Path

from tilref import mismatch_record as record

CASE = Path(__file__).resolve().parent / "cases" / "trim_samples"
COMMAND = "signoff sim signoff/tilref.toml trim --corner tt --samples 3 -j 2"


class MismatchRecord(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.case = Path(self.directory.name) / "case"
        shutil.copytree(CASE, self.case)
        self.bench = self.case / "trim"
        self.out = Path(self.directory.name) / "record.rst"

    def tearDown(self):
        self.directory.cleanup()

    def write(self, samples=3):
        return record.main([str(self.bench), str(self.case / "sim.txt"), "--samples", str(samples),
                            "--command", COMMAND, "--out", str(self.out)])

    def sample(self, number):
        return self.bench / f"tt_temp_27_vdd_1.8_sample_{number}"

    def test_known_answer(self):
        table = record.statistics(record.read_samples(self.bench, 3))
        # sigma with n - 1: the source-to-sink values 0.1, -0.2, 0.4 give exactly 0.3
        self.assertEqual(table["sink_error_pct"][:2], (-1.0, 0.5))
        self.assertAlmostEqual(table["sink_error_pct"][2], (1.26 / 2) ** 0.5, places=12)
        self.assertEqual(table["source_error_pct"][:2], (-2.1, 1.9))
        self.assertAlmostEqual(table["source_sink_pct"][2], 0.3, places=12)
        self.assertEqual(table["source_sink_pct"][:2], (-0.2, 0.4))

    def test_order_of_samples(self):
        first, last = self.sample(1) / "command.log", self.sample(3) / "command.log"
        texts = first.read_text(), last.read_text()
        first.write_text(texts[1])
        last.write_text(texts[0])
        table = record.statistics(record.read_samples(self.bench, 3))
        self.assertEqual(table["sink_error_pct"][:2], (-1.0, 0.5))
        self.assertEqual(table["source_sink_pct"][:2], (-0.2, 0.4))

    def test_page(self):
        self.assertEqual(self.write(), 0)
        text = self.out.read_text()
        words = " ".join(text.split())
        self.assertIn(COMMAND, words)
        self.assertIn("3 mismatch samples at tt temp=27 vdd=1.8, seeds 1 to 3", words)
        self.assertIn("     - 0.300", text)
        self.assertIn("row trimmed_source, missed on the schematic", text)
        self.assertIn("row source_sink_match", text)
        self.assertNotIn("trimmed_sink_corners", text)
        self.assertIn("on the schematic of tilref_startup, tilref_mirror, tilref_trim, tilref_network, "
                      "tilref_branch and the extracted layout of tilref_core.", words)

    def test_all_schematic(self):
        path = self.case / "sim.txt"
        path.write_text(path.read_text().replace("Schematic of tilref_startup",
                                                 "Schematic of tilref_core, tilref_startup"))
        schematic, extracted = record.netlists(path)
        self.assertEqual(extracted, [])
        self.assertEqual(record.netlist_words(schematic, extracted),
                         "the schematic of tilref_core, tilref_startup, tilref_mirror, tilref_trim, "
                         "tilref_network, tilref_branch")

    def test_broken_runs_fail(self):
        def drop_sample():
            shutil.rmtree(self.sample(2))

        def garble():
            path = self.sample(2) / "command.log"
            path.write_text(path.read_text() + "ngspice stopped\n")

        def lose_figure():
            path = self.sample(3) / "command.log"
            path.write_text("".join(line for line in path.read_text().splitlines(True)
                                    if not line.startswith("source_sink_pct")))

        def not_finite():
            path = self.sample(1) / "command.log"
            path.write_text(path.read_text().replace("sink_error_pct = 0.5", "sink_error_pct = nan"))

        def lose_header():
            (self.sample(1) / "header.spice").unlink()

        def lose_seed():
            path = self.sample(3) / "header.spice"
            path.write_text(path.read_text().replace(".option seed=3", ".option rshunt=1e12"))

        def second_condition():
            shutil.copytree(self.sample(1), self.bench / "tt_sample_1")

        def no_verdicts():
            path = self.case / "sim.txt"
            path.write_text("".join(line for line in path.read_text().splitlines(True)
                                    if not line.startswith("row ")))

        def no_netlists():
            path = self.case / "sim.txt"
            path.write_text(path.read_text().replace("Not a sign-off. Schematic of", "Not a sign-off."))

        def stranger_cell():
            path = self.case / "sim.txt"
            path.write_text(path.read_text().replace("tilref_branch;", "nokit_branch;"))

        for name, damage in [("missing sample", drop_sample), ("unparsed line", garble),
                             ("missing figure", lose_figure), ("nan", not_finite),
                             ("missing header", lose_header), ("missing seed", lose_seed),
                             ("two conditions", second_condition),
                             ("no verdicts", no_verdicts), ("no netlists", no_netlists),
                             ("stranger cell", stranger_cell)]:
            with self.subTest(name):
                self.tearDown()
                self.setUp()
                damage()
                self.assertEqual(self.write(), 1)
                self.assertFalse(self.out.exists())

    def test_wrong_count_fails(self):
        self.assertEqual(self.write(samples=4), 1)
        self.assertFalse(self.out.exists())

    def test_missing_folder_fails(self):
        shutil.rmtree(self.bench)
        self.assertEqual(self.write(), 1)


if __name__ == "__main__":
    unittest.main()
