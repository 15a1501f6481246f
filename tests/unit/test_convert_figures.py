"""Conversion figures"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import convert_figures as figures  # noqa: E402

LOG = """
frame_ns = 1.800000e+04
code = 8.650000e+03
coarse = 1.600000e+01
fine = 5.400000e+02
over = 0.000000e+00
e_vdd               =  3.600000e-09 from=  1.0e-06 to=  1.9e-05
e_vrefp             =  1.800000e-10 from=  1.0e-06 to=  1.9e-05
e_vrefn             = -9.000000e-11 from=  1.0e-06 to=  1.9e-05
e_vcm               =  0.000000e+00 from=  1.0e-06 to=  1.9e-05
e_vinp              =  1.800000e-11 from=  1.0e-06 to=  1.9e-05
e_vinn              = -1.800000e-11 from=  1.0e-06 to=  1.9e-05
"""


class WindowMargin(unittest.TestCase):
    def test_inside_window(self):
        print("window margin: 0.05 V in window of k = 16")
        # 0.05 V sits at 16.889 coarse steps, inside [15, 18]
        self.assertAlmostEqual(figures.window_margin(0.05, 16), 18 - 16.888889, places=5)

    def test_wrong_window_is_small_or_negative(self):
        print("window margin: wrong coarse codes on either side")
        self.assertAlmostEqual(figures.window_margin(0.05, 18), 16.888889 - 17, places=5)
        self.assertAlmostEqual(figures.window_margin(0.05, 14), 16 - 16.888889, places=5)

    def test_sign_of_input(self):
        print("window margin: negative input mirrors")
        self.assertAlmostEqual(figures.window_margin(-0.05, 15), 15.111111 - 14, places=5)
        self.assertLess(figures.window_margin(-0.05, 17), 0)


class ErrorPercent(unittest.TestCase):
    def test_known_answer(self):
        print("error: one code off and 82 codes off")
        ideal = 0.95 / 1.8 * 16384
        self.assertAlmostEqual(figures.error_percent(0.05, round(ideal)), abs(round(ideal) - ideal) / 163.84, places=9)
        self.assertAlmostEqual(figures.error_percent(0.05, ideal + 82), 0.5005, places=3)

    def test_sign_and_scale(self):
        print("error: swapped input sign and half-scale slips are caught")
        code = 0.95 / 1.8 * 16384
        self.assertGreater(figures.error_percent(-0.05, code), 5)
        self.assertGreater(figures.error_percent(0.05, code / 2), 20)


class Power(unittest.TestCase):
    def test_magnitudes_in_both_orders(self):
        print("power: magnitudes, either order")
        self.assertAlmostEqual(figures.power_microwatts([1e-9, -2e-9], 1e4), 300, places=6)
        self.assertAlmostEqual(figures.power_microwatts([-2e-9, 1e-9], 1e4), 300, places=6)

    def test_bad_frame(self):
        print("power: a frame of zero length fails")
        with self.assertRaises(figures.FigureError):
            figures.power_microwatts([1e-9], 0)


class WholeLog(unittest.TestCase):
    def test_log(self):
        print("log: figures from a known log")
        result = figures.figures(LOG, 0.05)
        self.assertAlmostEqual(result["power_uw"], (3.6e-9 + 1.8e-10 + 9e-11 + 3.6e-11) / 18e-6 * 1e6, places=6)
        self.assertAlmostEqual(result["window_margin_lsb"], 18 - 16.888889, places=5)
        self.assertAlmostEqual(result["error_pct_fs"], abs(8650 - 0.95 / 1.8 * 16384) / 163.84, places=6)

    def test_last_value_wins(self):
        print("log: a later print replaces an earlier one")
        result = figures.figures(LOG + "code = 8.000000e+03\n", 0.05)
        self.assertGreater(result["error_pct_fs"], 3)

    def test_missing_value_fails(self):
        print("log: a missing energy fails")
        with self.assertRaises(figures.FigureError):
            figures.figures(LOG.replace("e_vrefn", "e_other"), 0.05)

    def test_garbled_value_fails(self):
        print("log: a garbled code fails")
        with self.assertRaises(figures.FigureError):
            figures.figures(LOG.replace("code = 8.650000e+03", "code = failed"), 0.05)

    def test_fractional_code_fails(self):
        print("log: a code that is no whole number fails")
        with self.assertRaises(figures.FigureError):
            figures.figures(LOG.replace("code = 8.650000e+03", "code = 8.6505e+03"), 0.05)

    def test_short_frame_fails(self):
        print("log: DONE pulses a frame apart or not at all")
        with self.assertRaises(figures.FigureError):
            figures.figures(LOG.replace("frame_ns = 1.800000e+04", "frame_ns = 9.000000e+03"), 0.05)


if __name__ == "__main__":
    unittest.main()
