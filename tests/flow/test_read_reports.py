#!/usr/bin/env python3
# Report reading of the logic flow

import pathlib
import subprocess
import sys
import unittest

root = pathlib.Path(__file__).resolve().parents[2]
cases = root / "tests" / "cases" / "flow"
reader = root / "flow" / "read_reports.py"


def read(drc="drc_clean.rpt", route_log="route_clean.txt", slow="slack_known.rpt", fast="slack_worst_first.rpt"):
    run = subprocess.run(
        [sys.executable, str(reader), "--drc", str(cases / drc), "--route-log", str(cases / route_log),
         "--slow", str(cases / slow), "--fast", str(cases / fast)],
        capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return run.returncode, figures


class KnownReports(unittest.TestCase):
    def test_known_answer(self):
        status, figures = read()
        self.assertEqual(status, 0)
        self.assertEqual(figures, {
            "route_violations": 0,
            "setup_slack_ss_ns": 1.234, "hold_slack_ss_ns": 0.321,
            "setup_slack_ff_ns": -0.150, "hold_slack_ff_ns": 0.050})

    def test_worst_in_either_order(self):
        for report in ("slack_worst_first.rpt", "slack_worst_last.rpt"):
            with self.subTest(report=report):
                status, figures = read(slow=report, fast="slack_known.rpt")
                self.assertEqual(status, 0)
                self.assertEqual(figures["setup_slack_ss_ns"], -0.150)
                self.assertEqual(figures["hold_slack_ss_ns"], 0.050)
                self.assertEqual(figures["setup_slack_ff_ns"], 1.234)
                self.assertEqual(figures["hold_slack_ff_ns"], 0.321)

    def test_route_violations_counted(self):
        status, figures = read(drc="drc_three.rpt", route_log="route_two_antennas.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures["route_violations"], 5)

    def test_last_antenna_check_counts(self):
        status, figures = read(route_log="route_repaired.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures["route_violations"], 0)


class BrokenReports(unittest.TestCase):
    def check_fails(self, **reports):
        status, figures = read(**reports)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_missing_reports(self):
        for key in ("drc", "route_log", "slow", "fast"):
            with self.subTest(report=key):
                self.check_fails(**{key: "missing.rpt"})

    def test_garbled_slack(self):
        for report in ("slack_hold_only.rpt", "slack_truncated.rpt", "slack_sign_mismatch.rpt",
                       "slack_not_a_number.rpt", "slack_no_paths.rpt", "drc_three.rpt"):
            for corner in ("slow", "fast"):
                with self.subTest(report=report, corner=corner):
                    self.check_fails(**{corner: report})

    def test_garbled_route_reports(self):
        for reports in ({"drc": "slack_known.rpt"}, {"route_log": "drc_three.rpt"},
                        {"route_log": "route_no_count.txt"}, {"route_log": "route_no_antenna.txt"}):
            with self.subTest(**reports):
                self.check_fails(**reports)

    def test_report_and_router_disagree(self):
        self.check_fails(drc="drc_clean.rpt", route_log="route_three.txt")
        self.check_fails(drc="drc_three.rpt", route_log="route_clean.txt")


if __name__ == "__main__":
    unittest.main(verbosity=2)
