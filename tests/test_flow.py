import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow

CASES = Path(__file__).resolve().parent / "cases"
SLOW = (CASES / "flow_timing_slow.txt").read_text()
FAST = (CASES / "flow_timing_fast.txt").read_text()
ROUTE = (CASES / "flow_route.txt").read_text()


def with_slacks(report, setup, hold):
    lines = [line for line in report.splitlines() if not line.startswith(("setup slack", "hold slack"))]
    return "\n".join(lines + [f"setup slack {setup}", f"hold slack {hold}"]) + "\n"


class CornerSlacks(unittest.TestCase):
    def test_known_slacks(self):
        self.assertEqual(flow.corner_slacks(SLOW), (58.717, 0.6653))
        self.assertEqual(flow.corner_slacks(FAST), (61.171, 0.2031))

    def test_negative_slack_stays_negative(self):
        self.assertEqual(flow.corner_slacks(with_slacks(SLOW, "-1.2500", "-0.0400")), (-1.25, -0.04))

    def test_missing_or_garbled_slack_is_refused(self):
        for setup, hold in (("", "0.6653"), ("58.717", "nan"), ("INF", "0.6653"), ("58.717", "1e+30"),
                            ("58.717 ns", "0.6653")):
            with self.assertRaises(flow.FlowError):
                flow.corner_slacks(with_slacks(SLOW, setup, hold))
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(SLOW.replace("hold slack 0.6653\n", ""))
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(SLOW + "setup slack 12.0000\n")

    def test_unit_other_than_ns_is_refused(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(SLOW.replace(" time 1ns", " time 1ps"))

    def test_unannotated_net_is_refused(self):
        # a driver of a real net that the SPEF missed
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(SLOW.replace("floating clkload2/Y\n", ""))
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(SLOW.replace("Found 0 partially unannotated drivers.\n",
                                            "Found 1 partially unannotated drivers.\n _179_/Q\n"))
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(SLOW.replace("Found 6 unannotated drivers.", "Found 7 unannotated drivers."))
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(SLOW.replace("Found 0 partially unannotated drivers.\n", ""))

    def test_tool_warning_is_refused(self):
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks("Warning: There is 1 input port missing set_input_delay.\n" + SLOW)


class WorstSlacks(unittest.TestCase):
    def test_worst_of_each_check_over_corners(self):
        # setup is worst at slow and hold at fast in the routed run
        self.assertEqual(flow.worst_slacks({"slow": SLOW, "fast": FAST}), (58.717, 0.2031))

    def test_both_orders(self):
        early = with_slacks(SLOW, "3.0000", "0.5000")
        late = with_slacks(FAST, "5.0000", "0.2000")
        self.assertEqual(flow.worst_slacks({"slow": early, "fast": late}), (3.0, 0.2))
        self.assertEqual(flow.worst_slacks({"slow": late, "fast": early}), (3.0, 0.2))
        self.assertEqual(flow.worst_slacks({"fast": early, "slow": late}), (3.0, 0.2))

    def test_negative_corner_wins(self):
        failing = with_slacks(FAST, "-0.3000", "0.2000")
        self.assertEqual(flow.worst_slacks({"slow": SLOW, "fast": failing}), (-0.3, 0.2))

    def test_missing_corner_is_refused(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks({"slow": SLOW})
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks({"slow": SLOW, "fast": ""})
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks({"slow": SLOW, "typical": FAST})


class RouteViolations(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(flow.route_violations(ROUTE), 0)

    def test_violations_left(self):
        left = ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")
        self.assertEqual(flow.route_violations(left), 3)

    def test_unfinished_route_is_refused(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""))

    def test_missing_or_garbled_count_is_refused(self):
        complete = "[INFO DRT-0198] Complete detail routing.\n"
        for log in ("", complete, "[INFO DRT-0199]   Number of violations = many.\n" + complete):
            with self.assertRaises(flow.FlowError):
                flow.route_violations(log)


if __name__ == "__main__":
    unittest.main()
