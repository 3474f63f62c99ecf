import cmath
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import method  # noqa: E402
from method import MethodError  # noqa: E402


def point(**changes):
    """An operating point near the typical corner's."""
    values = {
        "gm1": 245e-6, "gm3": 98e-6, "gm4": 98e-6, "gm6": 709e-6, "gm9": 403e-6, "gmb9": 60e-6,
        "i5": 25e-6, "i7": 60e-6, "i10": 25e-6,
        "cc": 1.45e-12, "cx": 1.12e-12, "cxo": 5e-15, "cd": 0.27e-12, "cy": 0.14e-12, "cinn": 0.21e-12,
        "cl": 2.2e-12, "r1": 20e3, "r2": 40e3,
    }
    values.update(changes)
    return values


def ideal(**changes):
    """The method's own network: an ideal buffer and mirror, and no capacitance at INN or between X and OUT."""
    return point(gm3=1e3, gm4=1e3, cd=1e-21, gm9=1e3, gmb9=1e-9, cy=1e-21, cinn=1e-21, cxo=1e-21, **changes)


def second_order(values):
    """Closed form of the ideal network, worked by hand from its node equations.

    With Y held by the buffer, the output sees CL + Cc, so
    H = g1 (s Cx g2 - gm1 gm6) / ((g1 + g2) D - g2 (s Cx g2 - gm1 gm6)),
    D = s^2 Cx (CL + Cc) + s (Cx g2 + gm6 Cc).
    """
    g1, g2 = 1 / values["r1"], 1 / values["r2"]
    cx, cl, cc, gm1, gm6 = values["cx"], values["cl"], values["cc"], values["gm1"], values["gm6"]
    a2 = (g1 + g2) * cx * (cl + cc)
    a1 = (g1 + g2) * (cx * g2 + gm6 * cc) - cx * g2 * g2
    a0 = g2 * gm1 * gm6
    wo = math.sqrt(a0 / a2)
    return wo, wo * a2 / a1, gm1 * gm6 / (cx * g2)


class Network(unittest.TestCase):
    def test_low_frequency_gain_is_minus_r2_over_r1(self):
        for r1, r2 in ((20e3, 40e3), (40e3, 20e3)):
            gain = method.closed_loop_response(point(r1=r1, r2=r2), 1.0)
            self.assertAlmostEqual(gain.real, -r2 / r1, places=4)

    def test_ideal_network_matches_the_closed_form(self):
        values = ideal()
        wo, q, z = second_order(values)
        for frequency in (1e5, 5e6, 20e6, 100e6):
            s = 2j * math.pi * frequency
            expected = -2 * (1 - s / z) * wo * wo / (s * s + wo / q * s + wo * wo)
            found = method.closed_loop_response(values, frequency)
            self.assertLess(abs(found / expected - 1), 1e-4, f"at {frequency:g} Hz")

    def test_loop_gain_is_b_times_gm1_over_s_cc_in_mid_band(self):
        values = ideal()
        frequency = 1e6
        expected = values["r1"] / (values["r1"] + values["r2"]) * values["gm1"] / (2 * math.pi * frequency * values["cc"])
        found = method.loop_gain(values, frequency)
        self.assertAlmostEqual(abs(found) / expected, 1, delta=0.02)
        self.assertLess(abs(cmath.phase(found) + math.pi / 2), math.radians(5))

    def test_slower_mirror_lowers_the_phase_margin(self):
        _, fast = method.crossover(point(gm3=1e-3, gm4=1e-3))
        _, slow = method.crossover(point(gm3=50e-6, gm4=50e-6))
        self.assertGreater(fast - slow, 1)


class Parameters(unittest.TestCase):
    def test_fit_of_the_ideal_network_is_its_own_second_order(self):
        values = ideal()
        wo, q, z = second_order(values)
        params = method.parameters(values)
        self.assertAlmostEqual(params["wo"] / wo, 1, delta=1e-4)
        self.assertAlmostEqual(params["q"] / q, 1, delta=1e-4)
        self.assertAlmostEqual(params["z"] / z, 1, delta=1e-9)
        self.assertAlmostEqual(params["gain"], -2, places=9)

    def test_model_response_passes_through_the_network_half_power_point(self):
        values = point()
        params = method.parameters(values)
        frequency, _ = method.half_power(values)
        ratio = abs(method.response(params, frequency) / method.response(params, 1.0))
        self.assertAlmostEqual(ratio, 1 / math.sqrt(2), places=4)

    def test_method_equations_by_hand(self):
        # gm1 = 100 uS, gm6 = 900 uS, Cx = 1 pF, CL = 3 pF, Cc = 1 pF, R1 = 10k, R2 = 20k
        values = point(gm1=100e-6, gm6=900e-6, cx=1e-12, cl=3e-12, cc=1e-12, r1=10e3, r2=20e3)
        params = method.parameters(values)
        self.assertAlmostEqual(params["wo_method"], 1e8, delta=1)  # sqrt(9e-8 / 9e-24)
        self.assertAlmostEqual(params["q_method"], 1e8 / (1 / 9e-8 + 3e8), delta=1e-6)
        self.assertAlmostEqual(params["z"], 100e-6 * 900e-6 * 20e3 / 1e-12, delta=1)
        self.assertAlmostEqual(params["gbw"], 1e8, delta=1)
        self.assertAlmostEqual(params["tau_pd"], 30e3 * 3e-12, places=18)

    def test_slew_rates_take_the_smaller_current(self):
        # rising: min(I5, I10) / Cc, in both orders
        self.assertAlmostEqual(method.parameters(point(i5=20e-6, i10=30e-6, cc=1e-12))["slew_rise"], 20e6, delta=1)
        self.assertAlmostEqual(method.parameters(point(i5=30e-6, i10=20e-6, cc=1e-12))["slew_rise"], 20e6, delta=1)

        # falling: I5 / Cc or (I7 - 0.5 V / R2) / (Cc + CL), in both orders
        fast_sink = method.parameters(point(i5=20e-6, i7=100e-6, cc=1e-12, cl=2e-12))
        self.assertAlmostEqual(fast_sink["slew_fall"], 20e6, delta=1)
        slow_sink = method.parameters(point(i5=20e-6, i7=42.5e-6, cc=1e-12, cl=2e-12))
        self.assertAlmostEqual(slow_sink["slew_fall"], 10e6, delta=1)  # 12.5 uA of 42.5 uA to R2

    def test_falling_slew_takes_the_current_of_r2_at_0v4(self):
        # R2 = 20 kohm takes 25 uA at 0.4 V out, which leaves M7 30 uA for 3 pF
        values = point(i5=50e-6, i7=55e-6, cc=1e-12, cl=2e-12, r1=10e3, r2=20e3)
        self.assertAlmostEqual(method.parameters(values)["slew_fall"], 10e6, delta=1)

        # the rising rate is left as it was
        self.assertAlmostEqual(method.parameters(values)["slew_rise"], 25e6, delta=1)

    def test_sink_no_larger_than_the_current_of_r2_fails(self):
        for i7 in (12.5e-6, 10e-6):
            with self.subTest(i7=i7), self.assertRaisesRegex(MethodError, "i7"):
                method.parameters(point(i7=i7))

    def test_coupling_of_zero_is_accepted_and_a_negative_one_fails(self):
        params = method.parameters(point(cxo=0.0))
        nearly = method.parameters(point(cxo=1e-21))
        self.assertAlmostEqual(params["wo"] / nearly["wo"], 1, delta=1e-9)
        self.assertAlmostEqual(params["q"] / nearly["q"], 1, delta=1e-9)
        with self.assertRaisesRegex(MethodError, "cxo"):
            method.parameters(point(cxo=-1e-15))
        for name in ("cx", "cc", "cl"):
            with self.subTest(name=name), self.assertRaisesRegex(MethodError, name):
                method.parameters(point(**{name: 0.0}))

    def test_missing_or_garbled_values_fail(self):
        for name in ("gm1", "cx", "cl"):
            values = point()
            del values[name]
            with self.subTest(missing=name), self.assertRaises(MethodError):
                method.parameters(values)
        for bad in (-1e-6, 0.0, float("nan"), float("inf"), "245e-6", None, True):
            with self.subTest(bad=bad), self.assertRaises(MethodError):
                method.parameters(point(gm1=bad))


if __name__ == "__main__":
    unittest.main()
