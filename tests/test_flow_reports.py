"""Tests of the flow's report reader (flow/flow_reports.py): known answers from short report texts in
tests/cases/, written for these tests in the formats of the flow's 6_finish.rpt, 6_drc.lyrdb, route
metrics and report, and final SDC of jujora_digital (with made-up violations, not a flow's output),
the worst taken in either order, and missing or garbled reports, which must fail.
Run: python3 -m unittest discover -s tests."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_reports  # noqa: E402
from flow_reports import BadReport  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as f:
        return f.read()


class FinalTiming(unittest.TestCase):
    def test_known_answer(self):
        setup, hold = flow_reports.final_timing(case("flow_finish.rpt"))
        self.assertAlmostEqual(setup, 9.71, places=6)
        self.assertAlmostEqual(hold, 0.10, places=6)

    def test_the_least_slack_is_taken_in_either_order(self):
        text = case("flow_finish.rpt")
        swapped = (text.replace("0.84   slack (MET)", "@A").replace("0.10   slack (MET)", "0.84   slack (MET)")
                   .replace("@A", "0.10   slack (MET)"))
        self.assertNotEqual(text, swapped)
        self.assertAlmostEqual(flow_reports.final_timing(swapped)[1], 0.10, places=6)
        swapped = (text.replace("67.55   slack (MET)", "@A").replace("9.71   slack (MET)", "67.55   slack (MET)")
                   .replace("@A", "9.71   slack (MET)"))
        self.assertAlmostEqual(flow_reports.final_timing(swapped)[0], 9.71, places=6)

    def test_setup_and_hold_are_not_swapped(self):
        # a hold path made the worst of all: only the hold figure moves
        text = case("flow_finish.rpt").replace("0.84   slack (MET)", "0.05   slack (MET)")
        setup, hold = flow_reports.final_timing(text)
        self.assertAlmostEqual(setup, 9.71, places=6)
        self.assertAlmostEqual(hold, 0.05, places=6)

    def test_a_violated_path_reads_negative(self):
        text = case("flow_finish.rpt").replace("37.59   slack (MET)", "-0.25   slack (VIOLATED)")
        self.assertAlmostEqual(flow_reports.final_timing(text)[0], -0.25, places=6)

    def test_a_missing_section_fails(self):
        with self.assertRaises(BadReport):
            flow_reports.final_timing(case("flow_finish_no_min.rpt"))

    def test_a_missing_corner_fails(self):
        text = case("flow_finish.rpt").replace("Corner: fast", "Corner: slow")
        with self.assertRaises(BadReport):
            flow_reports.final_timing(text)

    def test_a_garbled_slack_fails(self):
        for bad in ("0.1O   slack (MET)", "slack (MET)", "0.10   slack (VIOLATED)", "-0.10   slack (MET)"):
            text = case("flow_finish.rpt").replace("0.10   slack (MET)", bad)
            with self.assertRaises(BadReport, msg=bad):
                flow_reports.final_timing(text)

    def test_a_section_with_no_path_fails(self):
        text = case("flow_finish.rpt")
        start = text.index("Startpoint: presetn (input port clocked by pclk)\nEndpoint: counter.t_clk")
        end = text.index("==========", start)
        with self.assertRaises(BadReport):
            flow_reports.final_timing(text[:start] + "No paths found.\n\n" + text[end:])

    def test_an_empty_report_fails(self):
        with self.assertRaises(BadReport):
            flow_reports.final_timing("")


class Drc(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow_reports.drc_items(case("flow_drc.lyrdb"), "jujora_digital"),
                         {"M2.j/k": 1, "M1.b": 2})

    def test_no_items_is_zero(self):
        text = case("flow_drc.lyrdb")
        clean = text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n"
        self.assertEqual(flow_reports.drc_items(clean, "jujora_digital"), {})

    def test_a_truncated_report_fails(self):
        text = case("flow_drc.lyrdb")
        with self.assertRaises(BadReport):
            flow_reports.drc_items(text[:len(text) // 2], "jujora_digital")

    def test_no_items_list_fails(self):
        text = case("flow_drc.lyrdb")
        cut = text[:text.index("<items>")] + "</report-database>\n"
        with self.assertRaises(BadReport):
            flow_reports.drc_items(cut, "jujora_digital")

    def test_another_design_fails(self):
        with self.assertRaises(BadReport):
            flow_reports.drc_items(case("flow_drc.lyrdb"), "jujora_counter")


class Route(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow_reports.route_violations(case("flow_route.json"),
                                                       case("flow_route_drc.rpt")), (2, 1))

    def test_a_count_that_disagrees_with_the_report_fails(self):
        with self.assertRaises(BadReport):
            flow_reports.route_violations(case("flow_route.json"), "")

    def test_a_missing_metric_fails(self):
        text = case("flow_route.json").replace('"detailedroute__antenna__violating__nets": 1,', "")
        with self.assertRaises(BadReport):
            flow_reports.route_violations(text, case("flow_route_drc.rpt"))

    def test_garbled_metrics_fail(self):
        with self.assertRaises(BadReport):
            flow_reports.route_violations(case("flow_route.json")[:40], case("flow_route_drc.rpt"))
        text = case("flow_route.json").replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "2"')
        with self.assertRaises(BadReport):
            flow_reports.route_violations(text, case("flow_route_drc.rpt"))


class Derate(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow_reports.derated(case("flow_final.sdc")), (0.95, 1.05))

    def test_a_missing_derate_fails(self):
        text = case("flow_final.sdc").replace("set_timing_derate -late 1.0500\n", "")
        with self.assertRaises(BadReport):
            flow_reports.derated(text)

    def test_a_smaller_derate_fails(self):
        text = case("flow_final.sdc").replace("-late 1.0500", "-late 1.0200")
        with self.assertRaises(BadReport):
            flow_reports.derated(text)


class Command(unittest.TestCase):
    """The whole reader on a work folder laid out as the flow's, from the cases above."""

    def layout(self, work, finish="flow_finish.rpt", skip=None):
        base = ("ihp-sg13g2", "jujora_digital", "base")
        files = {("reports", "6_finish.rpt"): finish, ("reports", "6_drc.lyrdb"): "flow_drc.lyrdb",
                 ("reports", "5_route_drc.rpt"): "flow_route_drc.rpt",
                 ("logs", "5_2_route.json"): "flow_route.json",
                 ("results", "6_final.sdc"): "flow_final.sdc"}
        for (kind, name), source in files.items():
            if name == skip:
                continue
            folder = os.path.join(work, kind, *base)
            os.makedirs(folder, exist_ok=True)
            shutil.copy(os.path.join(CASES, source), os.path.join(folder, name))

    def run_reader(self, work):
        return subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow_reports.py"), work,
                               "jujora_digital"], capture_output=True, text=True)

    def test_the_figures(self):
        with tempfile.TemporaryDirectory() as work:
            self.layout(work)
            run = self.run_reader(work)
        self.assertEqual(run.returncode, 0, run.stderr)
        # 2 router violations, 1 antenna net, 3 DRC items
        self.assertEqual(run.stdout.split("\n")[:3],
                         ["violations = 6", "setup_slack_ns = 9.710", "hold_slack_ns = 0.100"])

    def test_a_missing_report_fails_with_no_figure(self):
        for skip in ("6_finish.rpt", "6_drc.lyrdb", "5_2_route.json", "5_route_drc.rpt", "6_final.sdc"):
            with tempfile.TemporaryDirectory() as work:
                self.layout(work, skip=skip)
                run = self.run_reader(work)
            self.assertNotEqual(run.returncode, 0, skip)
            self.assertEqual(run.stdout, "", skip)

    def test_a_missing_section_fails_with_no_figure(self):
        with tempfile.TemporaryDirectory() as work:
            self.layout(work, finish="flow_finish_no_min.rpt")
            run = self.run_reader(work)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")


if __name__ == "__main__":
    unittest.main()
