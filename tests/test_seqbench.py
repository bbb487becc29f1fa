import contextlib
import importlib.util
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "seqbench"

spec = importlib.util.spec_from_file_location("seqbench", ROOT / "tools" / "seqbench.py")
seqbench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqbench)


def wrapper(folder, name, script):
    path = folder / name
    path.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{script}" "$@"\n')
    path.chmod(0o755)


class Bench(unittest.TestCase):
    """The logic bench with stand-ins for iverilog and vvp that replay logs from tests/cases/seqbench."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.bin = self.folder / "bin"
        self.bin.mkdir()
        wrapper(self.bin, "iverilog", CASES / "fake_iverilog.py")
        wrapper(self.bin, "vvp", CASES / "fake_vvp.py")
        self.work = self.folder / "work"
        self.env = {
            "PATH": f"{self.bin}{os.pathsep}{os.environ.get('PATH', '')}",
            "FAKE_VVP_ERDO_SEQ_TB": str(CASES / "functional_pass.log"),
            "FAKE_VVP_ERDO_SEQ_RESET_TB": str(CASES / "reset_pass.log"),
        }
        patcher = mock.patch.dict(os.environ, self.env)
        patcher.start()
        self.addCleanup(patcher.stop)
        os.environ.pop("SIGNOFF_NETLIST", None)
        os.environ.pop("SIGNOFF_DIR", None)
        os.environ.pop("FAKE_IVERILOG", None)
        os.environ.pop("FAKE_VVP_EXIT", None)
        os.environ.pop("FAKE_VVP_SLEEP", None)

    def run_main(self, *arguments):
        output = io.StringIO()
        with mock.patch.object(sys, "argv", ["seqbench.py", "--work", str(self.work), *arguments]):
            with contextlib.redirect_stdout(output):
                seqbench.main()
        return dict(line.split(" = ") for line in output.getvalue().splitlines())

    def logs(self, functional=None, reset=None):
        if functional:
            os.environ["FAKE_VVP_ERDO_SEQ_TB"] = str(CASES / functional)
        if reset:
            os.environ["FAKE_VVP_ERDO_SEQ_RESET_TB"] = str(CASES / reset)

    def test_clean_run(self):
        self.assertEqual(self.run_main(), {"failures": "0", "unknowns": "0"})
        self.assertTrue((self.work / "erdo_seq_tb.log").read_text().endswith("seqbench end\n"))

    def test_counts_add_over_both_benches(self):
        self.logs("functional_misses.log", "reset_unknowns.log")
        self.assertEqual(self.run_main(), {"failures": "3", "unknowns": "3"})

    def test_cut_or_garbled_summary_fails(self):
        cases = ["functional_no_end.log", "functional_end_first.log", "functional_no_checks.log",
                 "functional_twice.log", "functional_garbled.log", "functional_watchdog.log",
                 "functional_empty.log", "reset_as_functional.log"]
        for case in cases:
            with self.subTest(case=case):
                self.logs(case)
                with self.assertRaises(seqbench.BenchError):
                    self.run_main()

    def test_simulator_exit_fails(self):
        os.environ["FAKE_VVP_EXIT"] = "1"
        with self.assertRaises(seqbench.BenchError):
            self.run_main()

    def test_compile_error_fails(self):
        os.environ["FAKE_IVERILOG"] = "fail"
        with self.assertRaises(seqbench.BenchError):
            self.run_main()

    def test_time_out_fails(self):
        os.environ["FAKE_VVP_SLEEP"] = "5"
        with mock.patch.object(seqbench, "RUN_SECONDS", 0.3):
            with self.assertRaises(seqbench.BenchError):
                self.run_main()

    def test_missing_tool_fails(self):
        (self.bin / "vvp").unlink()
        os.environ["PATH"] = str(self.bin)
        with self.assertRaises(seqbench.BenchError):
            self.run_main()

    def test_missing_rtl_fails(self):
        with self.assertRaises(seqbench.BenchError):
            self.run_main("--rtl", str(self.folder / "nothing.sv"))

    def test_unreadable_netlist_fails(self):
        os.environ["SIGNOFF_NETLIST"] = str(self.folder / "missing.spice")
        with self.assertRaises(seqbench.BenchError):
            self.run_main()
        netlist = self.folder / "cells.spice"
        netlist.write_text("* cells\n")
        os.environ["SIGNOFF_NETLIST"] = str(netlist)
        self.assertEqual(self.run_main(), {"failures": "0", "unknowns": "0"})

    def test_command_exits_non_zero(self):
        self.logs("functional_no_end.log")
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "seqbench.py"), "--work", str(self.work)],
                              cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertEqual(done.returncode, 1)
        self.assertNotIn("failures =", done.stdout)
        self.assertIn("did not run to its end", done.stderr)


if __name__ == "__main__":
    unittest.main()
