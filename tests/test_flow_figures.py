"""Tests of the flow figures script."""

import os
import unittest

from helpers import CASES, figure, run as run_main
import flow_figures  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(*timing, drc="flow_drc_empty.rpt", log="flow_route_clean.log"):
    return run_main(flow_figures.main, "--drc-report", case(drc), "--route-log", case(log),
                    *(case(name) for name in timing))


class Routing(unittest.TestCase):
    def test_clean_route(self):
        print("empty DRC report, log ending with 0 violations")
        status, text = run("flow_slack_slow.rpt", "flow_slack_fast.rpt")
        self.assertEqual(status, 0)
        self.assertEqual(figure(text, "route_violations"), 0)

    def test_three_violations(self):
        print("three violations in the report and the log")
        status, text = run("flow_slack_slow.rpt", drc="flow_drc_three.rpt", log="flow_route_three.log")
        self.assertEqual(status, 0)
        self.assertEqual(figure(text, "route_violations"), 3)


class Slack(unittest.TestCase):
    def test_each_corner(self):
        print("slow and fast reports, each corner printed")
        status, text = run("flow_slack_slow.rpt", "flow_slack_fast.rpt")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figure(text, "setup_slack_slow_ns"), 2.5876)
        self.assertAlmostEqual(figure(text, "hold_slack_slow_ns"), 0.7509)
        self.assertAlmostEqual(figure(text, "setup_slack_fast_ns"), 4.2522)
        self.assertAlmostEqual(figure(text, "hold_slack_fast_ns"), 0.1000)

    def test_setup_worse_at_slow(self):
        print("setup worse at slow and hold worse at fast, in both argument orders")
        for order in (("flow_slack_slow.rpt", "flow_slack_fast.rpt"),
                      ("flow_slack_fast.rpt", "flow_slack_slow.rpt")):
            status, text = run(*order)
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figure(text, "setup_slack_ns"), 2.5876)
            self.assertAlmostEqual(figure(text, "hold_slack_ns"), 0.1000)

    def test_setup_worse_at_fast(self):
        print("setup worse at fast and hold worse at slow, in both argument orders")
        for order in (("flow_slack_slow.rpt", "flow_slack_fast_setup_worse.rpt"),
                      ("flow_slack_fast_setup_worse.rpt", "flow_slack_slow.rpt")):
            status, text = run(*order)
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figure(text, "setup_slack_ns"), 1.2500)
            self.assertAlmostEqual(figure(text, "hold_slack_ns"), 0.7509)

    def test_negative_setup(self):
        print("negative setup slack at slow")
        status, text = run("flow_slack_slow_negative.rpt", "flow_slack_fast.rpt")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figure(text, "setup_slack_ns"), -0.3125)

    def test_negative_hold(self):
        print("negative hold slack at fast")
        status, text = run("flow_slack_slow.rpt", "flow_slack_fast_negative.rpt")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figure(text, "hold_slack_ns"), -0.0420)


class BadInput(unittest.TestCase):
    def check_fails(self, *timing, **reports):
        status, text = run(*timing, **reports)
        self.assertEqual(status, 1)
        self.assertNotIn("route_violations", text)
        self.assertNotIn("slack", text)

    def test_missing_drc_report(self):
        print("no DRC report beside a clean log")
        self.check_fails("flow_slack_slow.rpt", drc="flow_drc_missing.rpt")

    def test_garbled_drc_report(self):
        print("DRC report with a stray line")
        self.check_fails("flow_slack_slow.rpt", drc="flow_drc_garbled.rpt")

    def test_report_and_log_disagree(self):
        print("three violations in the report, none in the log")
        self.check_fails("flow_slack_slow.rpt", drc="flow_drc_three.rpt")

    def test_routing_unfinished(self):
        print("log without the end of detailed routing")
        self.check_fails("flow_slack_slow.rpt", log="flow_route_unfinished.log")

    def test_garbled_violation_count(self):
        print("log with a garbled violation count")
        self.check_fails("flow_slack_slow.rpt", log="flow_route_garbled_count.log")

    def test_missing_log(self):
        print("no detailed routing log")
        self.check_fails("flow_slack_slow.rpt", log="flow_route_missing.log")

    def test_missing_timing_report(self):
        print("fast timing report missing")
        self.check_fails("flow_slack_slow.rpt", "flow_slack_missing.rpt")

    def test_missing_hold_section(self):
        print("timing report without its hold slack")
        self.check_fails("flow_slack_no_hold.rpt", "flow_slack_fast.rpt")

    def test_missing_corner_name(self):
        print("timing report without its corner name")
        self.check_fails("flow_slack_no_corner.rpt", "flow_slack_fast.rpt")

    def test_garbled_slack(self):
        print("timing report with a garbled setup slack")
        self.check_fails("flow_slack_garbled.rpt", "flow_slack_fast.rpt")

    def test_infinite_slack(self):
        print("timing report in which no path was timed")
        self.check_fails("flow_slack_unconstrained.rpt", "flow_slack_fast.rpt")

    def test_error_in_report(self):
        print("timing report with an error from openroad")
        self.check_fails("flow_slack_error.rpt", "flow_slack_fast.rpt")

    def test_corner_repeated(self):
        print("two reports of the slow corner")
        self.check_fails("flow_slack_slow.rpt", "flow_slack_slow_negative.rpt")


if __name__ == "__main__":
    unittest.main()
