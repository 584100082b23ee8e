import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def run(report, doc=None, config="config.toml", blocks=(), notes="notes.toml", pending="pending"):
    argv = [str(report), "--run", "case run", "--root", str(CASES), "--config", config,
            "--notes", notes, "--pending", pending]
    for block_report, block_config in blocks:
        argv += ["--block", str(block_report), block_config]
    if doc:
        argv += ["--doc", str(doc)]
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = datasheet_table.main(argv)
    return status, out.getvalue(), err.getvalue()


def row(table, name):
    lines = [line for line in table.splitlines() if line.startswith(f"| {name} ") or line.startswith(f"| {name},")]
    if len(lines) != 1:
        raise AssertionError(f"{len(lines)} rows named {name}")
    return lines[0]


class Copy:
    """The case run in a scratch folder, with values.csv's lines rewritten."""

    def __init__(self, edit):
        self.folder = tempfile.TemporaryDirectory()
        shutil.copytree(CASES / "run", Path(self.folder.name) / "run")
        values = Path(self.folder.name) / "run" / "spec" / "values.csv"
        values.write_text(edit(values.read_text()))
        self.report = Path(self.folder.name) / "run" / "report.json"

    def __enter__(self):
        return self.report

    def __exit__(self, *args):
        self.folder.cleanup()


# KNOWN ROWS
class KnownTable(unittest.TestCase):
    def setUp(self):
        status, self.table, _ = run(CASES / "run" / "report.json")
        self.assertEqual(status, 0)

    def test_run_named_once(self):
        self.assertEqual(self.table.count("case run"), 1)
        self.assertIn("Figures from case run, which ended SIGNOFF OPEN.", self.table)

    def test_corners_in_order(self):
        self.assertEqual(row(self.table, "range_low"),
                         "| range_low | lowest frequency reached; read at the bank's lowest code / both ends | at most 3.9 GHz | "
                         "3.434 | 3.266 | 3.616 | met | extracted, `bank` |")

    def test_temperature_and_model(self):
        self.assertEqual(row(self.table, "relock"),
                         "| relock, 125 C |  | at most 1000 ns | 300 | 292 | 254 | met | model, extracted, `model` |")

    def test_drawn_cell_through_an_include(self):
        self.assertEqual(row(self.table, "standby_leak (own)"),
                         "| standby_leak (own), 125 C |  | at most 5 nA | 3.935 | 3.847 | 4.514 | met | extracted, `leak` |")

    def test_schematic_and_negative_figure(self):
        self.assertTrue(row(self.table, "window_high_error (own)").startswith(
            "| window_high_error (own) |  | within ±20 mV | -2.565 |"))
        self.assertTrue(row(self.table, "window_high_error (own)").endswith("| schematic, `window` |"))

    def test_samples_span(self):
        self.assertEqual(row(self.table, "iq_error"),
                         "| iq_error, 4 samples | read at the tanks | within ±3 deg | -2.166 to 1.25 |  |  | met | extracted, `qvco` |")

    def test_statistic(self):
        self.assertIn("| iq_sigma (own), sigma of 4 samples |  | at most 1 deg | 0.6419 |", self.table)

    def test_met_row_held_open(self):
        self.assertTrue(row(self.table, "iq_sigma (own)").endswith("| 0.6419 |  |  | open | extracted, `qvco` |"))

    def test_held_row_missed_stays_missed(self):
        self.assertIn("| 3.332 | missed |", row(self.table, "window_high_error (own)"))

    def test_unheld_met_row(self):
        self.assertIn("| 3.935 | 3.847 | 4.514 | met |", row(self.table, "standby_leak (own)"))

    def test_rtl_bench(self):
        self.assertEqual(row(self.table, "logic_bench"), "| logic_bench |  | at most 0 | 0 |  |  | met | RTL, `logic` |")

    def test_every_row_kept(self):
        for name in ("range_low", "band_overlap", "iq_error", "relock", "supply_jitter", "logic_bench",
                     "setup_slack", "standby_leak (own)", "window_high_error (own)", "iq_sigma (own)"):
            row(self.table, name)


# CONDITIONS
class Conditions(unittest.TestCase):
    def test_lists_and_statistics(self):
        row = {"name": "spur_worst_lock", "at": {"temp": [-40, 125], "vlock": [0.5, 1.2]}, "samples": 16,
               "statistic": "mean"}
        self.assertEqual(datasheet_table.condition_text(row), "-40 and 125 C, vlock 0.5 and 1.2, mean of 16 samples")

    def test_limits(self):
        self.assertEqual(datasheet_table.limit_text({"name": "a", "min": -3, "max": 3, "unit": "deg"}), "within ±3 deg")
        self.assertEqual(datasheet_table.limit_text({"name": "b", "min": 3, "max": 8, "unit": "MHz"}), "3 to 8 MHz")
        self.assertEqual(datasheet_table.limit_text({"name": "c", "max": -40, "unit": "dBc"}), "at most -40 dBc")
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.limit_text({"name": "d"})


# DRAWN BLOCKS
class Blocks(unittest.TestCase):
    def test_block_after_the_top_level(self):
        status, table, _ = run(CASES / "run" / "report.json", blocks=[(CASES / "block_run" / "report.json", "block.toml")])
        self.assertEqual(status, 0)
        self.assertIn("**Drawn block block, alone (block.toml, SIGNOFF PASS)**", table)
        self.assertEqual(row(table, "core_startup"), "| core_startup | loop gain of the extracted core | at least 2 | "
                         "3.081 | 2.539 | 3.785 | met | extracted, `core_start` |")
        self.assertLess(table.index("| iq_sigma (own)"), table.index("| core_startup"))
        self.assertEqual(table.count("case run"), 1)

    def test_garbled_block_report(self):
        status, out, err = run(CASES / "run" / "report.json", blocks=[(CASES / "garbled" / "report.json", "block.toml")])
        self.assertEqual(status, 1)
        self.assertIn("is not JSON", err)


# MISSING FIGURES
class Missing(unittest.TestCase):
    def test_row_without_bench(self):
        status, table, _ = run(CASES / "run" / "report.json")
        self.assertEqual(row(table, "setup_slack"),
                         "| setup_slack |  | at least 0 ns | missing |  |  | open | not built, `flow` |")

    def test_one_corner_missing(self):
        status, table, _ = run(CASES / "run" / "report.json")
        self.assertIn("| -2.565 | missing | 3.332 | missed |", row(table, "window_high_error (own)"))

    def test_row_dropped_from_values(self):
        with Copy(lambda text: "\n".join(line for line in text.splitlines()
                                         if not line.startswith("band_overlap,"))) as report:
            status, table, _ = run(report)
        self.assertEqual(status, 0)
        self.assertIn("| band_overlap |  | at least 0.3 | missing | missing | missing | met |", table)

    def test_stretch_row_missing_a_corner(self):
        with Copy(lambda text: text.replace("supply_jitter,ss,1.284,ps,schematic\n", "")) as report:
            status, table, _ = run(report)
        self.assertIn("| 2.193 | missing | 5.458 | missing |", row(table, "supply_jitter"))


# WORST IN EITHER ORDER
class Order(unittest.TestCase):
    def test_samples_reversed(self):
        def reverse(text):
            lines = text.splitlines()
            samples = [line for line in lines if line.startswith("iq_error,")]
            others = [line for line in lines if not line.startswith("iq_error,")]
            return "\n".join(others + samples[::-1]) + "\n"
        with Copy(reverse) as report:
            status, table, _ = run(report)
        self.assertIn("| -2.166 to 1.25 |", row(table, "iq_error"))

    def test_stretch_miss_first(self):
        def swap(text):
            return text.replace("supply_jitter,tt,2.193", "supply_jitter,tt,X").replace(
                "supply_jitter,ff,5.458", "supply_jitter,ff,2.193").replace("supply_jitter,tt,X", "supply_jitter,tt,5.458")
        with Copy(swap) as report:
            status, table, _ = run(report)
        self.assertIn("| 5.458 | 1.284 | 2.193 | missed (stretch) |", row(table, "supply_jitter"))

    def test_stretch_met(self):
        with Copy(lambda text: text.replace("supply_jitter,ff,5.458", "supply_jitter,ff,2.999")) as report:
            status, table, _ = run(report)
        self.assertIn("| 2.999 | met (stretch) |", row(table, "supply_jitter"))


# BAD INPUT
class Refused(unittest.TestCase):
    def refused(self, folder, words, **options):
        status, out, err = run(CASES / folder / "report.json", **options)
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn(words, err)

    def test_garbled_report(self):
        self.refused("garbled", "is not JSON")

    def test_report_without_spec_items(self):
        self.refused("no_items", "no verdict or no spec items")

    def test_missing_report(self):
        self.refused("no_such_run", "no ")

    def test_missing_values(self):
        self.refused("no_values", "values.csv")

    def test_garbled_value(self):
        self.refused("bad_values", "unreadable value '0.5457.8916'")

    def test_row_without_spec(self):
        self.refused("stray", "spur_worst_lock")

    def test_missing_notes(self):
        self.refused("run", "no_such_notes.toml", notes="no_such_notes.toml")

    def test_garbled_notes(self):
        self.refused("run", "notes_garbled.toml", notes="notes_garbled.toml")

    def test_note_not_text(self):
        self.refused("run", "the note on range_low is not a line of text", notes="notes_number.toml")

    def test_note_on_no_row(self):
        self.refused("run", "notes on rows that no [[spec]] names: spur_worst_lock", notes="notes_stray.toml")

    def test_missing_pending(self):
        self.refused("run", "no_such_pending", pending="no_such_pending")

    def test_pending_key_without_reason(self):
        self.refused("run", "pending_bare:2: not a key followed by its reason: 'iq_sigma'", pending="pending_bare")

    def test_pending_wrapped_reason(self):
        self.refused("run", "pending_indented:3:", pending="pending_indented")

    def test_missing_deck(self):
        self.refused("run", "no_such_deck.sp", config="config_missing_deck.toml")


# WRITING THE DOCUMENT
class Document(unittest.TestCase):
    def test_between_markers(self):
        with tempfile.TemporaryDirectory() as folder:
            doc = Path(folder) / "doc.md"
            shutil.copy(CASES / "doc.md", doc)
            status, _, _ = run(CASES / "run" / "report.json", doc)
            text = doc.read_text()
        self.assertEqual(status, 0)
        self.assertTrue(text.startswith("# Datasheet\n\nText before.\n\n<!-- BEGIN"))
        self.assertTrue(text.endswith("<!-- END electrical table -->\n\nText after.\n"))
        self.assertNotIn("old table", text)
        self.assertEqual(text.count("| range_low |"), 1)

    def test_no_markers(self):
        with tempfile.TemporaryDirectory() as folder:
            doc = Path(folder) / "doc.md"
            doc.write_text("# Datasheet\n\nNo table here.\n")
            status, _, err = run(CASES / "run" / "report.json", doc)
            self.assertEqual(doc.read_text(), "# Datasheet\n\nNo table here.\n")
        self.assertEqual(status, 1)
        self.assertIn("markers", err)


if __name__ == "__main__":
    unittest.main()
