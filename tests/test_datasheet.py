"""Tests of the datasheet's generator (doc/datasheet.py) on a made-up run (tests/cases/datasheet/):
the table lines of met, missed and pending rows, the error after the trim from known periods, and
a missing figure, file or marker, which must fail with nothing written.
Run: python3 -m unittest discover -s tests."""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

CASE = "tests/cases/datasheet"
CONFIGS = (f"{CASE}/chan.toml", f"{CASE}/blk.toml")


class MadeUpRun(unittest.TestCase):
    """Each test works on a copy of the made-up run, from the project's root."""

    def setUp(self):
        self.cwd = os.getcwd()
        os.chdir(ROOT)
        self.tmp = Path(tempfile.mkdtemp())
        self.run = self.tmp / "run"
        shutil.copytree(ROOT / CASE / "run", self.run)
        (self.tmp / "doc").mkdir()
        # the drawn block's picture, which `make pngs` would have made: eight bytes stand in for it
        (self.tmp / "doc" / "blk_layout.png").write_bytes(b"\x89PNG\r\n\x1a\n")
        self.readme = self.tmp / "README.md"
        shutil.copy(ROOT / CASE / "README_markers.md", self.readme)

    def tearDown(self):
        os.chdir(self.cwd)
        shutil.rmtree(self.tmp)

    def argv(self, *configs):
        return ["--run", str(self.run), "--doc", str(self.tmp / "doc"), "--readme", str(self.readme),
                "--pending", f"{CASE}/pending", "--label", "a made-up run", *(configs or CONFIGS)]

    def make(self, *configs):
        return datasheet.make(datasheet.parse_args(self.argv(*configs)))

    def main(self):
        """The command as `make datasheet` runs it, its messages kept out of the test's output."""
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return datasheet.main(self.argv())

    def lines(self, name):
        return self.make()[self.tmp / name].splitlines()

    def edit(self, relative, old, new):
        path = self.run / relative
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))


class TableLines(MadeUpRun):
    """README's compact line and the datasheet's full one, for each kind of status."""

    def readme_has(self, *parts):
        self.assertIn("".join(parts), self.lines("README.md"))

    def test_met_row(self):
        self.readme_has("| trim_error | <= 1 % | 0.52 | 0.2 | 0.8 | trim, extracted (blk) | met |")

    def test_met_row_of_samples(self):
        self.readme_has("| trim_error_mismatch | <= 1 % | 0.3 .. 0.4 (2 samples) |  |  ",
                        "| trim, extracted (blk) | met |")

    def test_missed_row(self):
        self.readme_has("| comparator_current | <= 100 uA | 63.5 | 36.7 | 104.2 ",
                        "| comparator, schematic | **missed** |")

    def test_missed_model_row(self):
        self.readme_has("| conversion_spread | <= 0.02 % | 0.016 | 0.0208 | 0.0128 ",
                        "| model, model | **missed** |")

    def test_missed_pending_row_at_one_corner(self):
        self.readme_has("| core_period | -3 .. 3 % | +4.64 |  |  ",
                        "| core, extracted (blk) | **missed**, pending |")

    def test_pending_row_with_no_figure(self):
        self.readme_has("| flow_hold | >= 0 ns | no figure |  |  ",
                        "| flow (not configured), OpenROAD flow | **no figure**, pending |")

    def test_datasheet_line_has_the_about_text_and_the_reason(self):
        self.assertIn("| core_period | period against alpha R (tt only: the budget names the typical "
                      "corner) | -3 .. 3 % | +4.64 |  |  | core | extracted (blk) "
                      "| **missed**, pending |", self.lines("doc/datasheet.md"))

    def test_pending_text_is_the_pending_files(self):
        text = " ".join(" ".join(self.lines("doc/datasheet.md")).split())
        self.assertIn("**core_period**, **missed**, pending: +4.64 % at tt (core bench, extracted) "
                      "against +-3 %: the comparators' delays", text)
        self.assertIn("**model_extra**: a part not built yet", text)

    def test_drawn_block(self):
        self.readme_has("| blk | `tests/cases/datasheet/blk.toml` | SIGNOFF PASS | 1,234 um2 ",
                        "| pass: no violation | pass: 2 devices and 2 ports match ",
                        "| blk_gain 61.2 dB (extracted (blk)): met |")

    def test_a_configuration_not_read_is_named(self):
        readme = self.make(CONFIGS[0])[self.readme]
        self.assertIn("Configurations whose run is not read here: "
                      "`tests/cases/datasheet/blk.toml`.", readme)
        self.assertIn("| blk | `tests/cases/datasheet/blk.toml` | not in this run | | | | |", readme)


class TrimError(MadeUpRun):
    def test_known_errors_after_the_trim(self):
        for folder, e10k, e100k in (("tt", 0.52, -0.05), ("ss_cold", 0.2, 0.1),
                                    ("ff_hot", -0.8, 0.3), ("tt_sample_2", 0.1, 0.4)):
            trim = datasheet.read_trim(self.run, "chan", folder)
            self.assertAlmostEqual(trim["err"][1e4], e10k, delta=1e-6)
            self.assertAlmostEqual(trim["err"][1e5], e100k, delta=1e-6)
            self.assertAlmostEqual(trim["err_max"], max(abs(e10k), abs(e100k)), delta=1e-6)

    def test_periods_that_disagree_with_the_trim_figure_fail(self):
        self.edit("chan/spec/values.csv", "trim_error,tt,0.52", "trim_error,tt,0.26")
        with self.assertRaisesRegex(datasheet.DatasheetError, "periods.txt gives 0.52"):
            self.make()

    def test_sample_that_gave_no_figure_is_named_not_read(self):
        # a third sample whose operating point failed: a period missing, no line in values.csv
        trim = self.run / "chan/spec/trim"
        shutil.copytree(trim / "tt_sample_2", trim / "tt_sample_3")
        self.edit("chan/spec/trim/tt_sample_3/periods.txt", "t1e5 5.040000E-05", "t1e5 ")
        self.assertIn("| tt sample 3 | no figure: the run gave none | | | | | |",
                      self.lines("doc/datasheet.md"))


class Outputs(MadeUpRun):
    def test_writes_the_datasheet_plots_and_table(self):
        before = self.readme.read_text()
        self.assertEqual(self.main(), 0)
        doc = self.tmp / "doc"
        text = (doc / "datasheet.md").read_text()
        self.assertTrue(text.startswith("# Jujora"))
        self.assertIn("Generated by `make datasheet` (doc/datasheet.py)", text.splitlines()[2])
        self.assertIn("(a made-up run)", text)
        for name in ("datasheet_trim_error.png", "datasheet_period.png", "datasheet_spread.png"):
            data = (doc / name).read_bytes()
            self.assertTrue(data.startswith(b"\x89PNG"), name)
            self.assertLess(len(data), 100_000, name)
            self.assertIn(b"Generated by `make datasheet` (doc/datasheet.py)", data, name)
        after = self.readme.read_text()
        self.assertNotIn("the old table", after)
        self.assertTrue(after.startswith(before.split(datasheet.BEGIN)[0] + datasheet.BEGIN))
        self.assertTrue(after.endswith(datasheet.END + before.split(datasheet.END)[1]))


class MissingInputs(MadeUpRun):
    def assert_fails(self, pattern):
        before = self.readme.read_text()
        with self.assertRaisesRegex(datasheet.DatasheetError, pattern):
            self.make()
        self.assertEqual(self.main(), 1)
        self.assertEqual(self.readme.read_text(), before)
        self.assertFalse((self.tmp / "doc" / "datasheet.md").exists())

    def test_missing_figure_fails(self):
        self.edit("chan/spec/values.csv", "trim_error,ss_cold,0.2,%,schematic\n", "")
        self.assert_fails("no figure at ss_cold")

    def test_figure_counted_but_not_in_values_fails(self):
        self.edit("chan/spec/values.csv", "core_period,tt,4.64,%,schematic\n", "")
        self.assert_fails("figure of core_period")

    def test_garbled_figure_fails(self):
        self.edit("chan/spec/values.csv", "comparator_current,tt,63.5", "comparator_current,tt,63.5.1")
        self.assert_fails("not a number")

    def test_missing_periods_fail(self):
        (self.run / "chan/spec/trim/ss_cold/periods.txt").unlink()
        self.assert_fails("periods.txt: missing")

    def test_short_periods_fail(self):
        self.edit("chan/spec/trim/ff_hot/periods.txt", "t1e6 4.501800E-04\n", "")
        self.assert_fails("no period at 1e\\+06")

    def test_garbled_periods_fail(self):
        self.edit("chan/spec/trim/tt/periods.txt", "t1e4 5.226000E-06", "t1e4 5.226000E-06 s")
        self.assert_fails("not 'tR period'")

    def test_missing_model_curves_fail(self):
        (self.run / "chan/spec/model/ff_hot/model_curves.csv").unlink()
        self.assert_fails("model_curves.csv")

    def test_model_curves_with_another_header_fail(self):
        self.edit("chan/spec/model/tt/model_curves.csv", "r_ohm,period_us,err_trim_pct",
                  "r_ohm,err_trim_pct,period_us")
        self.assert_fails("header")

    def test_missing_cells_of_a_bench_fail(self):
        (self.run / "chan/spec/comparator/ss_cold/cells.spice").unlink()
        self.assert_fails("cells.spice")

    def test_missing_report_fails(self):
        (self.run / "blk/report.json").unlink()
        self.assert_fails("blk/report.json")

    def test_missing_picture_fails(self):
        (self.tmp / "doc" / "blk_layout.png").unlink()
        self.assert_fails("blk_layout.png")

    def test_readme_without_markers_fails(self):
        self.readme.write_text("# a README with no results markers\n")
        self.assert_fails("markers")


if __name__ == "__main__":
    unittest.main()
