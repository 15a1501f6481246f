"""Model INL ramp tests."""

import contextlib
import io
import os
import re
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "model"))
import design_params  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402


class RampSeeds(unittest.TestCase):
    """Two ramps at other places within each code, on the model at the design estimate."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="eurza_ramp_test_")
        cls.params = os.path.join(cls.folder, "estimate.params")
        params.write(cls.params, design_params.estimate(), ["Design estimate for the ramp test"])

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def inl(self, seed):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            status = run.main(["inl", "--params", self.params, "--out", os.path.join(self.folder, "inl%d" % seed),
                               "--build", os.path.join(self.folder, "build"), "--ramp-seed", str(seed)])
        self.assertEqual(status, 0)
        found = re.findall(r"(?m)^inl_lsb12 = (\S+)$", out.getvalue())
        self.assertEqual(len(found), 1, out.getvalue())
        return float(found[0])

    def test_two_seeds_agree(self):
        print("ramp: seeds 1 and 2 give the same INL within 0.02 LSB on the model")
        first, second = self.inl(1), self.inl(2)
        print("ramp: %.4f and %.4f LSB" % (first, second))
        self.assertGreater(first, 0.05)
        self.assertLess(abs(first - second), 0.02)


if __name__ == "__main__":
    unittest.main()
