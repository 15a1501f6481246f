"""Flow figures"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))
import flow  # noqa: E402

TIMING = """
[WARNING STA-0366] port 'X' not found.
result fast setup_slack_ns 25.0640
result fast hold_slack_ns -0.0120
result fast selector_output_ns 1.4340
[INFO ANT-0002] Found 0 net violations.
result fast antenna_nets 2
result fast unrouted_nets 0
result slow setup_slack_ns 3.0
"""

POWER = """
Group                      Internal      Switching        Leakage          Total
                              Power          Power          Power          Power (Watts)
Sequential           2.98105697e-05 3.55219527e-06 9.42420697e-10 3.33637072e-05  44.1%
Total                5.25874129e-05 2.31469094e-05 3.16152149e-09 7.57374874e-05 100.0%
"""


class TimingResults(unittest.TestCase):
    def test_reads_one_corner(self):
        print("flow: result lines of the fast corner")
        values = flow.parse_results(TIMING, "fast")
        self.assertEqual(values["setup_slack_ns"], 25.064)
        self.assertEqual(values["hold_slack_ns"], -0.012)
        self.assertEqual(values["antenna_nets"], 2)

    def test_other_corner_is_not_mixed_in(self):
        print("flow: a corner with missing lines fails")
        with self.assertRaises(ValueError):
            flow.parse_results(TIMING, "slow")

    def test_empty_log_fails(self):
        print("flow: empty timing log fails")
        with self.assertRaises(ValueError):
            flow.parse_results("", "fast")


class Power(unittest.TestCase):
    def test_total_column(self):
        print("flow: total power, not internal")
        self.assertAlmostEqual(flow.parse_power(POWER), 7.57374874e-05)

    def test_missing_total_fails(self):
        print("flow: report without a total fails")
        with self.assertRaises(ValueError):
            flow.parse_power(POWER.replace("Total  ", "Tot  "))


class RoutingDrc(unittest.TestCase):
    def test_counts_violations(self):
        print("flow: two DRC violations")
        report = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n"
        self.assertEqual(flow.count_drc(report), 2)

    def test_clean_report(self):
        print("flow: empty report is clean")
        self.assertEqual(flow.count_drc(""), 0)


class CosimDelay(unittest.TestCase):
    def test_reads_delay(self):
        print("flow: d_cosim delay of the netlist")
        line = '.model controller d_cosim simulation="$ROOT/build/rtl/eurza_cosim.so" delay=0.8n\n'
        self.assertEqual(flow.cosim_delay_ns(line), 0.8)

    def test_missing_delay_fails(self):
        print("flow: netlist without a d_cosim delay fails")
        with self.assertRaises(ValueError):
            flow.cosim_delay_ns(".model controller d_cosim simulation=x\n")


if __name__ == "__main__":
    unittest.main()
