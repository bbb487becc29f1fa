import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402


class Values(unittest.TestCase):
    def test_span_over_corners_and_samples(self):
        rows = datasheet.read_values(CASES / "values_good.csv")
        least, nominal, greatest, unit = datasheet.span(rows, ["vref", "vref_mc"])
        self.assertEqual((least, nominal, greatest, unit), (0.5884, 0.6006, 0.6120, "V"))

    def test_span_in_either_order(self):
        rows = datasheet.read_values(CASES / "values_good.csv")
        self.assertEqual(datasheet.span(rows, ["vref_mc", "vref"]), datasheet.span(rows, ["vref", "vref_mc"]))

    def test_missing_row_fails(self):
        rows = datasheet.read_values(CASES / "values_good.csv")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.span(rows, ["vref", "noise"])

    def test_bad_tables_fail(self):
        for name in ("values_garbled.csv", "values_short.csv", "values_headless.csv", "values_missing.csv"):
            with self.subTest(name), self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values(CASES / name)


class Printed(unittest.TestCase):
    def test_figures_and_empty_log(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "command.log"
            log.write_text("note: not a figure\nheld_uv = 152.5\nkt_c_uv = 20.6\n")
            self.assertEqual(datasheet.printed(log), {"held_uv": 152.5, "kt_c_uv": 20.6})
            log.write_text("nothing here\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.printed(log)


class Template(unittest.TestCase):
    def test_fill_and_unknown_field(self):
        self.assertEqual(datasheet.fill("{{a}} and {{b}}", {"a": 1, "b": "x"}), "1 and x")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.fill("{{a}} and {{c}}", {"a": 1})


if __name__ == "__main__":
    unittest.main()
