"""Datasheet text"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "doc"))
import datasheet  # noqa: E402


class CoveredInputs(unittest.TestCase):
    def test_corners_with_the_same_inputs_named_together(self):
        print("covered inputs: five at tt, two at the other corners")
        points = [{"corner": "tt_27C_1v80", "vin": vin} for vin in (0.87, -0.87, 0.05, -0.3141, 0.4503)]
        points += [{"corner": corner, "vin": vin} for corner in datasheet.CORNERS[1:] for vin in (0.87, 0.4503)]
        self.assertEqual(datasheet.covered_inputs(points),
                         "-0.87, -0.3141, 0.05, 0.4503 and 0.87 V at tt_27C_1v80; 0.4503 and 0.87 V at "
                         "ss_100C_1v70, ss_m20C_1v70, ff_100C_1v90 and ff_m20C_1v90")

    def test_one_input_at_one_corner(self):
        print("covered inputs: one input at one corner")
        self.assertEqual(datasheet.covered_inputs([{"corner": "ss_100C_1v70", "vin": 0.05}]),
                         "0.05 V at ss_100C_1v70")


if __name__ == "__main__":
    unittest.main()
