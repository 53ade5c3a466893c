import os
import unittest

from measure import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


class Violations(unittest.TestCase):
    def test_known_report(self):
        self.assertEqual(flow.drc_count(case("flow_route_drc.rpt")), 2)

    def test_empty_report_is_clean(self):
        self.assertEqual(flow.drc_count(""), 0)

    def test_garbled_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_count("Short on met1 near (10.08, 20.4)\n")


class Slack(unittest.TestCase):
    def test_known_logs(self):
        found = flow.figures(case("flow_route_drc.rpt"),
                             {"slow": case("flow_sta_slow.log"), "fast": case("flow_sta_fast.log")})
        self.assertEqual(found["violations"], 6)
        self.assertAlmostEqual(found["slack_slow_ns"], 0.8125)
        self.assertAlmostEqual(found["slack_fast_ns"], 0.2062)

    def test_worst_of_setup_and_hold_in_both_orders(self):
        text = case("flow_sta_fast.log")
        for setup, hold in ((2.5, -0.125), (-0.125, 2.5)):
            swapped = text.replace("98.4471", str(setup)).replace("0.2062", str(hold))
            found = flow.figures("", {"slow": swapped, "fast": swapped})
            self.assertAlmostEqual(found["slack_slow_ns"], -0.125)
            self.assertAlmostEqual(found["slack_fast_ns"], -0.125)

    def test_missing_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.figures("", {"slow": case("flow_sta_slow.log")})

    def test_missing_figure_fails(self):
        text = case("flow_sta_slow.log").replace("hold_slack_ns = 1.5373\n", "")
        with self.assertRaises(flow.FlowError):
            flow.timing(text)

    def test_garbled_figure_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.timing(case("flow_sta_slow.log").replace("0.8125", "0.8l25"))

    def test_not_a_number_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.timing(case("flow_sta_slow.log").replace("0.8125", "nan"))

    def test_untimed_paths_fail(self):
        with self.assertRaises(flow.FlowError):
            flow.timing(case("flow_sta_slow.log").replace("0.8125", "1e+30"))

    def test_unclocked_register_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.timing(case("flow_sta_slow.log").replace("clocked_registers = 8", "clocked_registers = 7"))

    def test_empty_log_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.timing("")
