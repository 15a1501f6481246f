"""Model noise tests."""

import math
import os
import random
import re
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "bench"))
sys.path.insert(0, os.path.join(HERE, "..", "..", "model"))
sys.path.insert(0, HERE)
import design_params  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402
from test_model_bench import known_network  # noqa: E402

CASES = os.path.join(HERE, "..", "cases")
INSTANCES = {"x13": "sky130_fd_pr__res_high_po_1p41", "x21": "sky130_fd_pr__res_high_po_0p35"}
GAIN = 400.0
OUTPUT_TOTAL = 2.0e-2


def spectrum_text(density, scale_to=None):
    """wrdata lines of a density from 1 Hz to 10 GHz, 20 points a decade, scaled to an integrated total."""
    frequency = [10 ** (index / 20) for index in range(201)]
    values = [density(value) for value in frequency]
    if scale_to:
        whole = math.sqrt(model.band_power(frequency, [value ** 2 for value in values], 1, 1e10))
        values = [value * scale_to / whole for value in values]
    return "".join(" %.8e  %.8e \n" % pair for pair in zip(frequency, values))


def lorentzian(sigma, corner):
    """Output density of a first-order process of rms sigma at node 3."""
    return lambda f: GAIN * math.sqrt(2 * sigma ** 2 / (math.pi * corner) / (1 + (f / corner) ** 2))


def split_of(text):
    frequency, density = model.parse_spectrum(text)
    power = [(value / GAIN) ** 2 for value in density]
    powers, _ = model.split_comparator(model.strobe_autocorrelation(frequency, power))
    return dict(zip(model.COMPARATOR_PARTS, powers))


class Log(unittest.TestCase):
    def noise_log(self, resistor_volts=2e-5, bias_volts=1e-5):
        with open(os.path.join(CASES, "model_noise_summary.txt")) as handle:
            text = handle.read()
        return text.replace("RESISTOR", "%.6e" % resistor_volts).replace("BIAS", "%.6e" % bias_volts)

    def spectrum(self):
        return spectrum_text(lambda f: 1e-3 * (1 + 3e3 / f) / (1 + (f / 1e7) ** 2), OUTPUT_TOTAL)

    def test_reads_each_source(self):
        print("noise: figures from a stored .noise summary, comparator referred to node 3")
        found = model.noise_values(self.noise_log(), self.spectrum(), known_network(), 100.0, INSTANCES)
        self.assertAlmostEqual(found["noise_reset_v"], 2.4e-5)
        self.assertAlmostEqual(found["noise_cr2_v"], 3.3e-4)
        self.assertAlmostEqual(found["noise_cr3_v"], 3.1e-4)
        self.assertAlmostEqual(found["noise_reset2_v"], 4.2e-5)
        self.assertAlmostEqual(found["noise_chain_v"], 6.5e-5)
        whole = math.sqrt(sum(found[name] ** 2 for name in model.COMPARATOR_PARTS))
        self.assertAlmostEqual(whole / (OUTPUT_TOTAL / GAIN), 1.0, delta=0.02)

    def test_silent_resistors_fail(self):
        print("noise: poly resistors that make no noise fail the run")
        with self.assertRaises(model.BenchError):
            model.noise_values(self.noise_log(0.0), self.spectrum(), known_network(), 100.0, INSTANCES)

    def test_silent_bias_resistor_fails(self):
        print("noise: a silent bias resistor fails the run even when the loads make noise")
        with self.assertRaises(model.BenchError):
            model.noise_values(self.noise_log(2e-5, 0.0), self.spectrum(), known_network(), 100.0, INSTANCES)

    def test_shares_by_model(self):
        shares, devices = model.resistor_shares(self.noise_log(2e-5, 1e-5), INSTANCES)
        self.assertEqual(devices, 2)
        self.assertAlmostEqual(shares["sky130_fd_pr__res_high_po_1p41"], 2 * (2e-5 / 2e-2) ** 2)
        self.assertAlmostEqual(shares["sky130_fd_pr__res_high_po_0p35"], (1e-5 / 2e-2) ** 2)

    def test_comparator_instances(self):
        text = (".subckt comparator VDD VSS INP INN\nX13 a b VSS sky130_fd_pr__res_high_po_1p41 l=42.5\n"
                "xbias VDD VSS VBN bias\n.ends comparator\n")
        self.assertEqual(model.comparator_instances(text),
                         {"x13": "sky130_fd_pr__res_high_po_1p41", "xbias": "bias"})

    def test_missing_figure_fails(self):
        print("noise: a missing chain figure or comparator mark fails")
        for old, new in (("noise_chain = ", "noise_chain "), ("noise_reset2 = ", "noise_reset2 "),
                         ("comparator_noise_follows", "")):
            with self.assertRaises(model.BenchError, msg=old):
                model.noise_values(self.noise_log().replace(old, new), self.spectrum(), known_network(), 100.0,
                                   INSTANCES)

    def test_garbled_figure_fails(self):
        text = self.noise_log().replace("comparator_gain = 4.0e+02", "comparator_gain = nan")
        with self.assertRaises(model.BenchError):
            model.noise_values(text, self.spectrum(), known_network(), 100.0, INSTANCES)

    def test_spectrum_off_the_total_fails(self):
        print("noise: a spectrum that integrates 10 % above .noise's total fails")
        text = spectrum_text(lambda f: 1e-3 * (1 + 3e3 / f) / (1 + (f / 1e7) ** 2), 1.1 * OUTPUT_TOTAL)
        with self.assertRaises(model.BenchError):
            model.noise_values(self.noise_log(), text, known_network(), 100.0, INSTANCES)


class Spectrum(unittest.TestCase):
    def test_garbled_spectrum_fails(self):
        good = spectrum_text(lambda f: 1e-3)
        lines = good.splitlines()
        for bad in ("\n".join(lines[:20]), good.replace(lines[5], " 1.0e+01  x"), good.replace(lines[5], lines[5] + " 0.5"),
                    "\n".join(lines[:10] + lines[12:11:-1] + lines[11:12] + lines[13:]),
                    good.replace(lines[7], lines[7].split()[0] + "  -1e-3")):
            with self.assertRaises(model.BenchError):
                model.parse_spectrum(bad)

    def test_band_power_of_known_shapes(self):
        print("spectrum: a flat and a 1/f density integrate to their known powers")
        frequency = [10 ** (index / 20) for index in range(201)]
        self.assertAlmostEqual(model.band_power(frequency, [4.0] * 201, 10, 1000) / (4.0 * 990), 1.0, places=9)
        flicker = [1.0 / value for value in frequency]
        self.assertAlmostEqual(model.band_power(frequency, flicker, 1, 1e4) / math.log(1e4), 1.0, places=9)

    def test_lorentzians_land_in_their_parts(self):
        print("spectrum: first-order noise at 100 kHz and at 1 MHz goes to its own part")
        for corner, name in ((1e5, "noise_comparator_100khz_v"), (1e6, "noise_comparator_1mhz_v")):
            split = split_of(spectrum_text(lorentzian(20e-6, corner)))
            self.assertAlmostEqual(math.sqrt(split[name]) / 20e-6, 1.0, delta=0.02)
            for other, power in split.items():
                if other != name:
                    self.assertLess(math.sqrt(power), 3e-6, other)

    def test_wide_white_goes_to_decisions(self):
        print("spectrum: white noise to 200 MHz is drawn at each decision")
        split = split_of(spectrum_text(lambda f: GAIN * 1e-8 / (1 + (f / 2e8) ** 4)))
        self.assertGreater(split["noise_comparator_v"] / sum(split.values()), 0.98)

    def test_slow_noise_is_held_for_the_frame(self):
        print("spectrum: noise below 300 Hz is held for the frame")
        split = split_of(spectrum_text(lambda f: GAIN * 1e-6 / (1 + (f / 300) ** 2)))
        self.assertGreater(split["noise_comparator_frame_v"] / sum(split.values()), 0.98)


class Groups(unittest.TestCase):
    @staticmethod
    def evaluate(expression, voltages):
        """Value of a B-source expression of node voltages, parentheses and all."""
        python = re.sub(r"v\((\w+)\)", lambda match: repr(voltages.get(match.group(1), 0.0)), expression)
        if re.search(r"[a-uw-z_]", python.replace("e-", "").replace("e+", "")):
            raise AssertionError("unread term in %r" % expression)
        return eval(python, {"__builtins__": {}})

    def test_probes_read_group_voltages(self):
        print("groups: each reset probe reads its group's voltage, the chain probe node 1's less node 3's")
        values = known_network()
        probes = model.noise_probes(values)
        # Each group moves with the other held, as C3F is counted in full in both
        group_a, group_b = {}, {}
        for side, sign in (("p", 1), ("n", -1)):
            group_a.update({"%s%s" % (node, side): sign * 0.3 for node in ("n1", "n3", "r3")})
            group_b.update({"%s%s" % (node, side): sign * 0.2 for node in ("n2", "r2")})
        self.assertAlmostEqual(self.evaluate(probes["reset"], group_a), 0.6, places=7)
        self.assertAlmostEqual(self.evaluate(probes["reset2"], group_b), 0.4, places=7)
        self.assertAlmostEqual(self.evaluate(probes["chain"], group_a), 0.0, places=7)
        group_a.update({"n1p": 0.5})
        self.assertAlmostEqual(self.evaluate(probes["chain"], group_a), 0.2, places=7)

    def test_plate_step_alone_leaves_node_1_unchanged(self):
        values = known_network()
        probes = model.noise_probes(values)
        groups = model.group_capacitances(values, "p")
        voltages = {"n1p": model.c1_total(values, "p") / groups["node1"]}
        voltages.update({"b%dp" % segment: 1.0 for segment in range(len(model.SEGMENT_UNITS))})
        self.assertAlmostEqual(self.evaluate(probes["chain"], voltages), 0.0, places=7)

    def test_kt_of_the_groups(self):
        print("groups: kT/C of each probe from its groups' capacitances")
        values = known_network()
        energy = model.kt(27.0)
        groups = {side: model.group_capacitances(values, side) for side in model.SIDES}
        want = sum(energy / groups[side]["b"] for side in model.SIDES)
        self.assertAlmostEqual(model.group_kt_v(values, 27.0, "reset2") / math.sqrt(want), 1.0, places=9)
        want = sum(energy * (1 / groups[side]["node1"] + 1 / groups[side]["node3"]) for side in model.SIDES)
        self.assertAlmostEqual(model.group_kt_v(values, 27.0, "chain") / math.sqrt(want), 1.0, places=9)

    def test_design_estimate_agrees(self):
        values = design_params.estimate(cap_corner="high", temperature_c=100.0)
        for name in ("reset", "reset2", "chain"):
            self.assertAlmostEqual(values["noise_%s_v" % name] / model.group_kt_v(values, 100.0, name), 1.0, places=6)


class Pooled(unittest.TestCase):
    def test_pooled_about_each_mean(self):
        print("pooled: codes +-1 and +-2 about two far-apart means")
        codes = {0.01: [100 + (1 if index % 2 else -1) for index in range(1000)],
                 0.02: [300 + (2 if index % 2 else -2) for index in range(1000)]}
        rms, freedom = measure.pooled_noise_v(codes)
        self.assertEqual(freedom, 1998)
        self.assertAlmostEqual(rms, math.sqrt(5000 / 1998) * measure.CODE_V, places=12)

    def test_pooled_refuses_short_input(self):
        with self.assertRaises(measure.MeasureError):
            measure.pooled_noise_v({0.01: [100, 101], 0.02: [300]})
        with self.assertRaises(measure.MeasureError):
            measure.pooled_noise_v({})

    def test_chi_square_and_bound(self):
        print("pooled: chi-square quantiles and the 95 % upper bound")
        self.assertAlmostEqual(measure.chi_square_quantile(0.05, 100), 77.929, delta=0.01)
        self.assertAlmostEqual(measure.chi_square_quantile(0.05, 1000), 927.594, delta=0.01)
        self.assertAlmostEqual(measure.chi_square_quantile(0.95, 100), 124.342, delta=0.01)
        self.assertAlmostEqual(measure.rms_upper_bound(100e-6, 1000), 100e-6 * math.sqrt(1000 / 927.594), places=9)
        with self.assertRaises(measure.MeasureError):
            measure.chi_square_quantile(1.5, 100)

    def test_zero_source_is_exactly_zero(self):
        print("parts: a source that changes nothing has a part of exactly zero")
        self.assertEqual(measure.source_part(148.7e-6, 148.7e-6), 0.0)

    def test_known_source_returns_its_size(self):
        print("parts: a 2-code source over a 1-code base on the same draws returns 2 codes within 5 %")
        draw = random.Random(7)
        with_source, without_source = {}, {}
        for vin in (0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08):
            base = [1000 * vin * 100 + draw.gauss(0, 1) for _ in range(250)]
            source = [draw.gauss(0, 2) for _ in range(250)]
            without_source[vin] = [round(value) for value in base]
            with_source[vin] = [round(value + extra) for value, extra in zip(base, source)]
        total, _ = measure.pooled_noise_v(with_source)
        without, _ = measure.pooled_noise_v(without_source)
        self.assertAlmostEqual(measure.source_part(total, without) / (2 * measure.CODE_V), 1.0, delta=0.05)
        self.assertLess(measure.variance_difference_error(with_source, without_source),
                        0.1 * (2 * measure.CODE_V) ** 2)

    def test_lower_total_gives_negative_part(self):
        self.assertAlmostEqual(measure.source_part(1.0, 2.0), -math.sqrt(3))
        self.assertAlmostEqual(measure.source_part(2.0, 1.0), math.sqrt(3))

    def test_unpaired_runs_are_refused(self):
        with self.assertRaises(measure.MeasureError):
            measure.variance_difference_error({0.01: [1, 2, 3]}, {0.02: [1, 2, 3]})
        with self.assertRaises(measure.MeasureError):
            measure.variance_difference_error({0.01: [1, 2, 3]}, {0.01: [1, 2]})


class Pairing(unittest.TestCase):
    """The model's draws, run in Icarus."""

    INPUTS = [0.0105, 0.0245, 0.0385, 0.0525] * 3

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="eurza_noise_test_")
        cls.binary = run.build(cls.folder, "icarus")
        cls.values = design_params.estimate(cap_corner="high", temperature_c=100.0)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def codes(self, values, label):
        path = run.derived_params(values, self.folder, label)
        by_input = {}
        for result in run.simulate(self.binary, path, self.INPUTS, self.folder, label=label):
            by_input.setdefault(result.vin, []).append(result.code)
        return by_input

    def test_zero_source_gives_zero_part(self):
        print("pairing: with the chain at zero size, the run without it matches and its part is exactly zero")
        values = params.without(self.values, "chain")
        total = self.codes(values, "zero_all")
        without = self.codes(params.without(values, "chain"), "zero_without")
        self.assertEqual(total, without)
        self.assertEqual(measure.source_part(measure.pooled_noise_v(total)[0], measure.pooled_noise_v(without)[0]),
                         0.0)

    def test_a_source_off_leaves_the_others_draws(self):
        print("pairing: a comparator of 1 pV and one switched off give the same codes, a full one does not")
        tiny = dict(self.values)
        for name in params.source_names("comparator"):
            tiny[name] *= 1e-7
        off = self.codes(params.without(self.values, "comparator"), "pair_off")
        self.assertEqual(self.codes(tiny, "pair_tiny"), off)
        self.assertNotEqual(self.codes(self.values, "pair_full"), off)


if __name__ == "__main__":
    unittest.main()
