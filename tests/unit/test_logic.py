"""Logic bench parsing tests."""

import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "bench"))
import logic  # noqa: E402

CLEAN_LOG = """logic_bench: 38 frames planned, tolerance 12 LSB
logic_bench: frame  0  normal ramp  mode 00  -0.8700 V  COARSE  0  FINE  787  CODE   275  OVER 0
logic_bench: 5886 checks, 0 failures
tests/rtl/logic_bench.sv:263: $finish called at 677563500 (1ps)
"""

FAILING_LOG = """reset_tb: asserting RST_N before the first clock edge
FAIL release mid-cycle at 1000: SAMPLE in cycle 3
reset_tb: 3936 checks, 2 failures
tests/rtl/reset_tb.sv:124: $fatal(1) called
"""


class Summary(unittest.TestCase):
    def test_clean_log(self):
        print("summary: a clean logic_bench log")
        self.assertEqual(logic.parse_summary(CLEAN_LOG, "logic_bench", 0), (5886, 0))

    def test_failures_after_fatal(self):
        print("summary: reset_tb stopped by $fatal after counting its failures")
        self.assertEqual(logic.parse_summary(FAILING_LOG, "reset_tb", 1), (3936, 2))

    def test_totals_add_up(self):
        print("summary: checks and failures summed over two benches")
        self.assertEqual(logic.total([(5886, 0), (3936, 2)]), (9822, 2))
        self.assertEqual(logic.total([(3936, 2), (5886, 7)]), (9822, 9))

    def test_missing_summary(self):
        print("summary: a log cut off before its summary")
        text = CLEAN_LOG.replace("logic_bench: 5886 checks, 0 failures\n", "")
        with self.assertRaises(logic.BenchError):
            logic.parse_summary(text, "logic_bench", 0)

    def test_garbled_summary(self):
        print("summary: a summary line with a word in place of a count")
        text = CLEAN_LOG.replace("5886 checks", "many checks")
        with self.assertRaises(logic.BenchError):
            logic.parse_summary(text, "logic_bench", 0)

    def test_other_bench_summary(self):
        print("summary: the log of another bench")
        with self.assertRaises(logic.BenchError):
            logic.parse_summary(FAILING_LOG, "logic_bench", 0)

    def test_two_summaries(self):
        print("summary: two summary lines in one log")
        with self.assertRaises(logic.BenchError):
            logic.parse_summary(CLEAN_LOG + "logic_bench: 10 checks, 0 failures\n", "logic_bench", 0)

    def test_crash_after_clean_summary(self):
        print("summary: a non-zero exit after a clean summary")
        with self.assertRaises(logic.BenchError):
            logic.parse_summary(CLEAN_LOG, "logic_bench", 139)

    def test_no_checks(self):
        print("summary: a bench that made no checks")
        with self.assertRaises(logic.BenchError):
            logic.parse_summary("logic_bench: 0 checks, 0 failures\n", "logic_bench", 0)

    def test_no_bench(self):
        print("summary: nothing to add up")
        with self.assertRaises(logic.BenchError):
            logic.total([])


class Command(unittest.TestCase):
    def test_missing_model_fails(self):
        print("command: a missing model file fails the command and prints no figure")
        saved = logic.MODEL
        logic.MODEL = "model/missing_model.sv"
        output = io.StringIO()
        try:
            with contextlib.redirect_stdout(output):
                status = logic.main(["--out", os.path.join(logic.ROOT, "build", "unit_logic")])
        finally:
            logic.MODEL = saved
        self.assertEqual(status, 1)
        self.assertNotIn("failures =", output.getvalue())
        self.assertNotIn("checks =", output.getvalue())


if __name__ == "__main__":
    unittest.main()
