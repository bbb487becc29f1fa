import importlib.util
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "tools" / "flow_bench.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


def case(name):
    return (CASES / name).read_text()


class Routing(unittest.TestCase):

    def test_clean_route(self):
        log = case("route_clean.log")
        self.assertEqual(flow_bench.route_violations(log, case("drc_empty.rpt")), 0)
        self.assertEqual(flow_bench.antenna_violations(log), 0)

    def test_last_counts_are_taken(self):
        log = case("route_dirty.log")
        self.assertEqual(flow_bench.route_violations(log, case("drc_three.rpt")), 3)
        self.assertEqual(flow_bench.antenna_violations(log), 2)

    def test_log_and_report_must_agree(self):
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.route_violations(case("route_dirty.log"), case("drc_empty.rpt"))
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.route_violations(case("route_clean.log"), case("drc_three.rpt"))

    def test_missing_counts_fail(self):
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.route_violations(case("route_no_count.log"), case("drc_empty.rpt"))
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.antenna_violations(case("route_no_antenna.log"))


class Timing(unittest.TestCase):
    """tests/cases/flow/timing.rpt holds the flow's slow and fast reports of one routed run."""

    def test_known_answers(self):
        sections = flow_bench.timing_paths(case("timing.rpt"))
        self.assertAlmostEqual(flow_bench.worst_slack(sections, "max"), 4.2783, places=4)
        self.assertAlmostEqual(flow_bench.worst_slack(sections, "min"), 0.1965, places=4)
        # slow: 30517.5781 - 0 - 30512.5781 - 4.2783, fast: 5 - 4.6803
        self.assertAlmostEqual(flow_bench.pd_recovery(sections), 0.7217, places=4)
        self.assertAlmostEqual(flow_bench.pd_recovery(sections, ["fast"]), 0.3197, places=4)
        # slow: 5 - 0 - 2.1527 at the same edge, fast: 5 - 4.1794
        self.assertAlmostEqual(flow_bench.pd_removal(sections), 2.8473, places=4)
        self.assertAlmostEqual(flow_bench.pd_removal(sections, ["fast"]), 0.8206, places=4)

    def test_worst_in_either_corner(self):
        for name in ("timing.rpt", "timing_swapped.rpt"):
            with self.subTest(case=name):
                sections = flow_bench.timing_paths(case(name))
                self.assertAlmostEqual(flow_bench.worst_slack(sections, "min"), 0.1965, places=4)
                self.assertAlmostEqual(flow_bench.worst_slack(sections, "max"), 4.2783, places=4)
                self.assertAlmostEqual(flow_bench.pd_recovery(sections), 0.7217, places=4)
                self.assertAlmostEqual(flow_bench.pd_removal(sections), 2.8473, places=4)

    def test_slack_sign_moves_the_requirement(self):
        path = {"endpoint": "low (recovery check against rising-edge clock clk)", "corner": "slow",
                "slack": -0.25, "edges": [0.0, 100.0], "input_delay": 95.0}
        self.assertAlmostEqual(flow_bench.pd_window(path), 5.25)
        path["slack"] = 0.25
        self.assertAlmostEqual(flow_bench.pd_window(path), 4.75)

    def test_bad_reports_fail(self):
        for name in ("timing_garbled.rpt", "timing_sign.rpt", "timing_no_fast.rpt", "timing_empty_recovery.rpt"):
            with self.subTest(case=name):
                with self.assertRaises(flow_bench.BenchError):
                    sections = flow_bench.timing_paths(case(name))
                    flow_bench.worst_slack(sections, "max")
                    flow_bench.worst_slack(sections, "min")
                    flow_bench.pd_recovery(sections)
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.worst_slack(flow_bench.timing_paths(""), "max")

    def test_path_of_another_corner_fails(self):
        text = case("timing.rpt").replace("Path Type: max\n", "Path Type: max\nCorner: fast\n", 1)
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.worst_slack(flow_bench.timing_paths(text), "max")


class Power(unittest.TestCase):

    def test_known_answer(self):
        text = case("power.log")
        flow_bench.activity_annotated(text)
        currents = flow_bench.currents_na(flow_bench.power_groups(text))
        self.assertAlmostEqual(currents["seq_current_na"], 12.43053 / 1.8, places=4)
        self.assertAlmostEqual(currents["seq_clock_na"], 2.826880 / 1.8, places=4)
        self.assertAlmostEqual(currents["seq_flops_na"], 7.874603 / 1.8, places=4)
        self.assertAlmostEqual(currents["seq_logic_na"], 1.729048 / 1.8, places=4)
        self.assertAlmostEqual(currents["seq_leakage_na"], 0.5331656 / 1.8, places=4)

    def test_bad_reports_fail(self):
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.activity_annotated(case("power_unannotated.log"))
        for name in ("power_no_clock.log", "power_mismatch.log", "power_nan.log"):
            with self.subTest(case=name):
                with self.assertRaises(flow_bench.BenchError):
                    flow_bench.power_groups(case(name))
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.activity_annotated("")


class Simulation(unittest.TestCase):

    def test_summary(self):
        self.assertEqual(flow_bench.bench_summary(case("gl_reset.log"), "reset"), (1, 2))

    def test_cut_or_wrong_summary_fails(self):
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.bench_summary(case("gl_cut.log"), "functional")
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.bench_summary(case("gl_reset.log"), "functional")

    def test_cell_count(self):
        netlist = "module erdo_seq (clk);\n sky130_fd_sc_hd__inv_1 _1_ (.A(clk),\n    .Y(n));\n" \
                  " sky130_fd_sc_hd__dfrtp_1 \\low[0]$_DFF_PP0_  (.CLK(clk));\nendmodule\n"
        self.assertEqual(flow_bench.cell_count(netlist), 2)
        with self.assertRaises(flow_bench.BenchError):
            flow_bench.cell_count("module erdo_seq (clk);\nendmodule\n")


class Commands(unittest.TestCase):

    def test_exit_and_time_out_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "command.log"
            with self.assertRaises(flow_bench.BenchError):
                flow_bench.run([sys.executable, "-c", "raise SystemExit(2)"], log, 30)
            with self.assertRaises(flow_bench.BenchError):
                flow_bench.run([sys.executable, "-c", "import time; time.sleep(5)"], log, 0.3)

    def test_missing_tool_fails(self):
        with mock.patch.dict(os.environ, {"PATH": "/nonexistent"}):
            with self.assertRaises(flow_bench.BenchError):
                flow_bench.environment()


if __name__ == "__main__":
    unittest.main()
