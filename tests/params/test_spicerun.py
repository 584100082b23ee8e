import os
import sys
import tempfile
import threading
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases" / "params"


class FakeNgspice:
    """An ngspice on PATH that prints a stored log and exits with a given status."""

    def __init__(self, log, status=0):
        self.folder = tempfile.TemporaryDirectory()
        program = Path(self.folder.name) / "ngspice"
        program.write_text(f"#!/bin/sh\ncat '{log}'\nexit {status}\n")
        program.chmod(0o755)
        self.path = os.environ["PATH"]

    def __enter__(self):
        os.environ["PATH"] = self.folder.name + os.pathsep + self.path
        return self

    def __exit__(self, *args):
        os.environ["PATH"] = self.path
        self.folder.cleanup()


class Measures(unittest.TestCase):
    def test_known_answer(self):
        found = spicerun.measures((CASES / "benign.log").read_text())
        self.assertEqual(found, {"leak_v040": 1.5e-10, "leak_v130": -2.5e-10, "per": 2.5e-10})

    def test_trailing_fields(self):
        found = spicerun.measures((CASES / "meas_fields.log").read_text())
        self.assertEqual(found, {"fit_supply": 1.8, "fit_period": 2.99987e-09, "fit_vctrl": 0.8519936,
                                 "fit_tap_rise": 1.302471e-08})

    def test_garbled_value_is_no_figure(self):
        found = spicerun.measures("f_vco = 4.0e9GHz\nper = nan\nq =\n")
        self.assertEqual(found, {})
        with self.assertRaises(spicerun.SpiceError):
            spicerun.require(found, ["f_vco"], "garbled")

    def test_missing_figure_fails(self):
        with self.assertRaises(spicerun.SpiceError):
            spicerun.require({"a": 1.0}, ["a", "b"], "missing")


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        header = Path(self.folder.name) / "header.spice"
        header.write_text("* header\n")
        self.runner = spicerun.Runner(self.folder.name, header, CASES / "runner_cells.spice")

    def tearDown(self):
        self.runner.stop()
        self.folder.cleanup()

    def run_log(self, log, status=0):
        with FakeNgspice(CASES / log, status):
            return self.runner.run(CASES / "runner_deck.sp", "deck", {"vctrl_v": 0.4})

    def test_error_line_fails(self):
        with self.assertRaises(spicerun.SpiceError):
            self.run_log("failing.log")

    def test_timestep_fails(self):
        with self.assertRaises(spicerun.SpiceError):
            self.run_log("timestep.log")

    def test_exit_status_fails(self):
        with self.assertRaises(spicerun.SpiceError):
            self.run_log("benign.log", status=1)

    def test_benign_message_passes(self):
        found = spicerun.measures(self.run_log("benign.log"))
        self.assertAlmostEqual(found["leak_v130"], -2.5e-10)
        self.assertIn("deck", self.runner.cpu)

    def test_background_jobs(self):
        with FakeNgspice(CASES / "benign.log"):
            jobs = [self.runner.start(CASES / "runner_deck.sp", f"deck{k}") for k in range(3)]
            self.assertLessEqual(len(self.runner.running), 2)
            texts = [self.runner.finish(job) for job in jobs]
        self.assertTrue(all("leak_v040" in text for text in texts))

    def test_long_job_holds_one_place(self):
        # The held deck runs until the test releases it; with two places, the
        # third start must wait for the short deck and leave the held one running.
        release = Path(self.folder.name) / "release"
        program = Path(self.folder.name) / "bin" / "ngspice"
        program.parent.mkdir()
        program.write_text(f"#!/bin/sh\ncase \"$2\" in *held*) while [ ! -f '{release}' ]; do sleep 0.05; done;; esac\n"
                           f"cat '{CASES / 'benign.log'}'\n")
        program.chmod(0o755)
        path = os.environ["PATH"]
        os.environ["PATH"] = str(program.parent) + os.pathsep + path
        guard = threading.Timer(20, release.touch)
        guard.start()
        try:
            held = self.runner.start(CASES / "runner_deck.sp", "held")
            short = [self.runner.start(CASES / "runner_deck.sp", f"short{k}") for k in range(2)]
            self.assertIsNone(held.process.poll())
            self.assertNotIn(short[0], self.runner.running)
            self.assertIn(held, self.runner.running)
            release.touch()
            texts = [self.runner.finish(job) for job in [held, *short]]
        finally:
            guard.cancel()
            os.environ["PATH"] = path
        self.assertTrue(all("leak_v040" in text for text in texts))
        self.assertEqual(set(self.runner.cpu), {"held", "short0", "short1"})

    def test_deck_rewrite(self):
        written = self.runner.write(CASES / "runner_deck.sp", "deck", {"vctrl_v": 0.4}).read_text()
        lines = written.splitlines()
        self.assertEqual(lines[0], "runner test deck")
        self.assertIn(".param vctrl_v=0.4", lines)
        self.assertIn("* given by the runner: .param vctrl_v=0.85", lines)
        self.assertIn(".param other=2", lines)
        self.assertNotIn("sspd.spice", written)
        self.assertIn(f'.include "{ROOT / "ip" / "qvco.spice"}"', lines)
        self.assertLess(lines.index(".param vctrl_v=0.4"), lines.index(f'.include "{CASES / "runner_cells.spice"}"'))
        self.assertIn(".subckt sky130_fd_sc_hd__buf_2", written)

    def test_relative_folder(self):
        here = os.getcwd()
        os.chdir(self.folder.name)
        try:
            runner = spicerun.Runner("runs", "header.spice", CASES / "runner_cells.spice")
            with FakeNgspice(CASES / "benign.log"):
                found = spicerun.measures(runner.run(CASES / "runner_deck.sp", "deck"))
            written = (Path(self.folder.name) / "runs" / "deck" / "deck.sp").read_text()
        finally:
            os.chdir(here)
        self.assertEqual(found["per"], 2.5e-10)
        self.assertIn(f'.include "{Path(self.folder.name).resolve() / "header.spice"}"', written)

    def test_deck_without_title_fails(self):
        deck = Path(self.folder.name) / "untitled.sp"
        deck.write_text(".include ../ip/sspd.spice\n.end\n")
        with self.assertRaises(spicerun.SpiceError):
            self.runner.write(deck, "untitled")

    def test_missing_include_fails(self):
        deck = Path(self.folder.name) / "lost.sp"
        deck.write_text("lost include\n.include ../ip/nowhere.spice\n.end\n")
        with self.assertRaises(spicerun.SpiceError):
            self.runner.write(deck, "lost")


if __name__ == "__main__":
    unittest.main()
