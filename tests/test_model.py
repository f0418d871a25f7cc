"""Tests of the channel's model (model/jujora_model.py) and of the model bench's reading of its runs
(model/model_bench.py): known answers tight enough to catch a factor of 2 or a swapped sign, the
trim's zero error at its two points, and missing or garbled inputs that must fail.
Run: python3 -m unittest discover -s tests."""

import copy
import json
import math
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import jujora_model as jm  # noqa: E402
import model_bench as mb  # noqa: E402

ALPHA = 0.5e-9                     # 2 Cint dV / (0.1 VREF) with 10 pF, 0.5 V, 0.2 V
RS = (100.0, 1e3, 1e4, 1e5, 1e6)


def ideal():
    """The ideal parameters of tests/cases/model_ideal.json, as a dict to vary."""
    with open(os.path.join(CASES, "model_ideal.json")) as handle:
        return json.load(handle)


def model(data):
    return jm.JujoraModel(jm.check_params(copy.deepcopy(data)))


def with_reversals(data, upper_l, lower_l, step=None):
    """Every reversal costing upper_l / lower_l (functions of the integrator's current), with
    a summing-node step of `step(i)` volts (tiny if None: Gm all but infinite)."""
    out = copy.deepcopy(data)
    currents = [i / 10 for i in out["reversals"]["iin_a"]]
    out["reversals"]["upper_l_s"] = [upper_l(i) for i in currents]
    out["reversals"]["lower_l_s"] = [lower_l(i) for i in currents]
    steps = [1e-15 if step is None else step(i) for i in currents]
    out["reversals"]["upper_step_v"] = steps
    out["reversals"]["lower_step_v"] = steps
    return out


class Period(unittest.TestCase):
    def test_ideal_parameters_give_alpha_r(self):
        m = model(ideal())
        for r in RS:
            self.assertAlmostEqual(m.period(r) / (ALPHA * r), 1.0, delta=1e-9)

    def test_a_delay_lengthens_the_period_by_twice_both_delays(self):
        td_h, td_l = 10e-9, 15e-9
        m = model(with_reversals(ideal(), lambda i: 2 * td_h, lambda i: 2 * td_l))
        for r in RS:
            self.assertAlmostEqual(m.period(r) - ALPHA * r, 2 * (td_h + td_l), delta=1e-15)

    def test_the_summing_node_step_adds_four_cint_over_gm(self):
        gm, cint = 0.5e-3, 10e-12
        # each reversal costs 2 Cint / Gm with td = 0; the step is 2 I / Gm
        data = with_reversals(ideal(), lambda i: 2 * cint / gm, lambda i: 2 * cint / gm,
                              step=lambda i: 2 * i / gm)
        m = model(data)
        for r in RS:
            self.assertAlmostEqual(m.period(r) - ALPHA * r, 4 * cint / gm, delta=1e-15)
        self.assertAlmostEqual(m.parts(1e4)["step"], 80e-9, delta=1e-15)
        self.assertAlmostEqual(m.parts(1e4)["delays"], 0.0, delta=1e-15)

    def test_a_charge_per_reversal_shifts_the_thresholds(self):
        q, cint = -10e-15, 10e-12
        m = model(with_reversals(ideal(), lambda i: q / i, lambda i: q / i))
        self.assertAlmostEqual(m.vshift_charge, q / cint, delta=1e-12)
        for r in RS:
            # dV + Vshift = 0.5 V - 1 mV
            self.assertAlmostEqual(m.period(r) / (ALPHA * r), 1 - 0.002, delta=1e-9)

    def test_the_trips_widen_the_swing(self):
        data = ideal()
        data["trip_h_v"], data["trip_l_v"] = 1.301, 0.799
        m = model(data)
        self.assertAlmostEqual(m.vshift, 0.002, delta=1e-12)
        self.assertAlmostEqual(m.period(1e4) / (ALPHA * 1e4), 1.004, delta=1e-9)

    def test_a_positive_offset_raises_the_current(self):
        data = ideal()
        data["v2i"]["vos_v"] = [2e-3] * 4
        m = model(data)
        self.assertAlmostEqual(m.period(1e5) / (ALPHA * 1e5), 0.2 / 0.202, delta=1e-9)

    def test_the_mirror_ratio_is_their_harmonic_mean(self):
        data = ideal()
        # the mirror as the mirror run and the V2I's path run both see it (V2I gain 1)
        for table, src, snk in ((data["mirror"], "ratio_src", "ratio_snk"),
                                (data["v2i"], "gain_src", "gain_snk")):
            table[src] = [0.9] * 4
            table[snk] = [1.1] * 4
        m = model(data)
        self.assertAlmostEqual(m.mirror_ratio(2e-6), 0.99, delta=1e-12)
        # the period sums Cint dV over each current: 1/0.9 + 1/1.1 = 2 / 0.99
        self.assertAlmostEqual(m.period(1e4) / (ALPHA * 1e4), 1 / 0.99, delta=1e-9)

    def test_the_v2i_gain_is_the_path_over_the_mirror(self):
        data = ideal()
        data["v2i"]["gain_src"] = [1.002] * 4
        data["v2i"]["gain_snk"] = [1.002] * 4
        data["mirror"]["ratio_src"] = [1.001] * 4
        data["mirror"]["ratio_snk"] = [1.001] * 4
        m = model(data)
        # path gain 1.002 in all: the V2I gives 1.002 / 1.001, the mirror 1.001
        self.assertAlmostEqual(m.v2i_gain(1e4), 1.002 / 1.001, delta=1e-12)
        self.assertAlmostEqual(m.period(1e4) / (ALPHA * 1e4), 1 / 1.002, delta=1e-9)

    def test_leakage_into_the_input_shortens_the_period(self):
        data = ideal()
        data["leakage"]["mux_a"] = 2e-9
        m = model(data)
        # I = VREF / R + I_L: 1 % more current at 1 MOhm
        self.assertAlmostEqual(m.period(1e6) / (ALPHA * 1e6), 1 / 1.01, delta=1e-9)

    def test_the_steering_junctions_count_ten_times(self):
        data = ideal()
        data["leakage"]["steer_src_a"] = 1e-10
        data["leakage"]["steer_snk_a"] = 1e-10
        m = model(data)
        self.assertAlmostEqual(m.i_leak, 1e-9, delta=1e-21)
        self.assertAlmostEqual(m.period(1e6) / (ALPHA * 1e6), 1 / 1.005, delta=1e-9)

    def test_a_non_positive_r_fails(self):
        with self.assertRaises(jm.ModelError):
            model(ideal()).period(0.0)


class Trim(unittest.TestCase):
    def slope_dependent(self):
        """td growing as the ramp slows: a period that a straight line does not hold."""
        return model(with_reversals(ideal(), lambda i: 40e-9 + 4e-9 * math.log10(2e-5 / i),
                                    lambda i: 40e-9 + 2e-9 * math.log10(2e-5 / i)))

    def test_zero_error_at_the_two_trim_points(self):
        m = self.slope_dependent()
        self.assertAlmostEqual(m.trim_error(1e3), 0.0, delta=1e-12)
        self.assertAlmostEqual(m.trim_error(1e6), 0.0, delta=1e-12)
        self.assertGreater(abs(m.trim_error(1e4)), 1e-4)

    def test_a_constant_delay_trims_out(self):
        m = model(with_reversals(ideal(), lambda i: 60e-9, lambda i: 60e-9))
        for r in RS:
            self.assertAlmostEqual(m.trim_error(r), 0.0, delta=1e-12)

    def test_leakage_leaves_the_known_curvature(self):
        # a constant I_L leaves (I_L / VREF)(R - 1k)(1M - R) / R: 0.09 % at 10 k and 100 k for
        # 0.2 nA (the architecture's error budget)
        data = ideal()
        data["leakage"]["mux_a"] = 0.2e-9
        m = model(data)
        for r in (1e4, 1e5):
            want = (0.2e-9 / 0.2) * (r - 1e3) * (1e6 - r) / r
            self.assertAlmostEqual(m.trim_error(r) / want, 1.0, delta=0.01)
            self.assertAlmostEqual(m.trim_error(r), 0.00089, delta=0.00002)


class Counter(unittest.TestCase):
    def test_counts_and_time_at_a_known_period(self):
        m = model(ideal())
        # 7 kOhm: T = 3.5 us; 250 ms / 3.5 us = 71428.6, so 71429 periods
        t_conv, n_per, n_clk, over = m.conversion(7e3, 3)
        self.assertEqual(n_per, 71429)
        self.assertAlmostEqual(n_clk, 71429 * 35, delta=1e-6)
        self.assertAlmostEqual(t_conv, 0.5e-3 + 2 * 3.5e-6 + 71429 * 3.5e-6 + 0.3e-6, delta=1e-12)
        self.assertFalse(over)
        # the bench code: 25 us after 50 us, 8 periods
        t_conv, n_per, _, _ = m.conversion(7e3, 0)
        self.assertEqual(n_per, 8)
        self.assertAlmostEqual(t_conv, 50e-6 + 10 * 3.5e-6 + 0.3e-6, delta=1e-12)

    def test_a_period_under_four_clocks_is_over_range(self):
        m = model(ideal())
        self.assertTrue(m.conversion(700.0, 3)[3])     # 350 ns
        self.assertFalse(m.conversion(900.0, 3)[3])    # 450 ns

    def test_an_unknown_gate_code_fails(self):
        with self.assertRaises(jm.ModelError):
            model(ideal()).conversion(1e4, 4)


class Spread(unittest.TestCase):
    FS = [10 ** (k / 10) for k in range(-20, 81)]       # 0.01 Hz .. 100 MHz

    def test_white_noise_averages_as_one_over_two_tau(self):
        tau = 0.25
        var = jm.allan_variance(self.FS, [1e-10] * len(self.FS), tau)
        self.assertAlmostEqual(var / (1e-10 / (2 * tau)), 1.0, delta=0.01)

    def test_flicker_noise_gives_two_ln_two(self):
        psd = [1e-10 / f for f in self.FS]
        for tau in (0.0025, 0.25):
            var = jm.allan_variance(self.FS, psd, tau)
            self.assertAlmostEqual(var / (2 * math.log(2) * 1e-10), 1.0, delta=0.02)

    def test_band_power_of_a_flat_spectrum(self):
        self.assertAlmostEqual(jm.band_power(self.FS, [2.0] * len(self.FS), 1e6),
                               2.0 * (1e8 - 1e6), delta=1e3)

    def test_white_current_noise_through_the_model(self):
        data = ideal()
        # relative density 1e-6 / rtHz at every R: sigma^2 = 1e-12 / (2 tau)
        for key in ("noise_path", "noise_mirror"):
            spectra = data[key]
            spectra["f_hz"] = self.FS
            spectra["density_a"] = [[1e-6 * i] * len(self.FS) for i in spectra["i_a"]]
        m = model(data)
        sigma, parts = m.spread(1e4, 3)
        _, n_per, _, _ = m.conversion(1e4, 3)
        self.assertIn(n_per, (50000, 50001))
        tau = n_per * 5e-6
        self.assertAlmostEqual(parts["current"] / math.sqrt(1e-12 / (2 * tau)), 1.0, delta=0.01)
        self.assertAlmostEqual(parts["quantisation"], 100e-9 / math.sqrt(6) / tau, delta=1e-15)
        self.assertAlmostEqual(sigma, math.hypot(parts["current"], parts["quantisation"]),
                               delta=1e-9)

    def test_a_comparator_offset_noise_moves_the_period_by_v_over_dv(self):
        data = ideal()
        comp = data["noise_comparators"]
        # flicker only, 1e-10 V^2 at 1 Hz in the upper comparator, gain 10 at the output
        comp["f_hz"] = self.FS
        comp["upper_v"] = [10 * math.sqrt(1e-10 / f) for f in self.FS]
        comp["lower_v"] = [1e-20] * len(self.FS)
        comp["gain_upper"] = 10
        m = model(data)
        _, parts = m.spread(1e6, 3)
        want = math.sqrt(2 * math.log(2) * 1e-10) / 0.5
        self.assertAlmostEqual(parts["comparators"] / want, 1.0, delta=0.03)


class BadParameters(unittest.TestCase):
    def test_each_bad_file_fails(self):
        for name in ("model_missing_cint.json", "model_garbled_cint.json",
                     "model_short_mirror.json", "model_unknown_key.json",
                     "model_cut_short.json", "empty.txt", "no_such_file.json"):
            with self.subTest(name=name):
                with self.assertRaises(jm.ModelError):
                    jm.read_params(os.path.join(CASES, name))

    def test_the_ideal_file_reads(self):
        m = jm.JujoraModel(jm.read_params(os.path.join(CASES, "model_ideal.json")))
        self.assertAlmostEqual(m.period(1e4), 5e-6, delta=1e-15)

    def test_trips_the_wrong_way_round_fail(self):
        data = ideal()
        data["trip_h_v"], data["trip_l_v"] = 0.8, 1.3
        with self.assertRaises(jm.ModelError):
            jm.check_params(data)

    def test_a_boolean_is_no_number(self):
        data = ideal()
        data["cint_f"] = True
        with self.assertRaises(jm.ModelError):
            jm.check_params(data)

    def test_the_command_line_fails_on_a_garbled_file(self):
        done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "jujora_model.py"),
                               os.path.join(CASES, "model_garbled_cint.json")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("cint_f", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_the_command_line_prints_the_ideal_period(self):
        done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "jujora_model.py"),
                               os.path.join(CASES, "model_ideal.json")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("period_10k_us = 5\n", done.stdout)


class BenchReading(unittest.TestCase):
    def read(self, name):
        with open(os.path.join(CASES, name)) as handle:
            return handle.read()

    def test_a_fallback_inside_a_marked_sweep_passes(self):
        text = self.read("model_log_sweep_fallback.txt")
        self.assertIs(mb.check_log("comparators", text, 0, "log"), text)
        self.assertAlmostEqual(mb.printed(text, "trh_r", "comparators"), 1.30042, delta=1e-12)

    def test_a_fallback_at_an_operating_point_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.check_log("leakage", self.read("model_log_op_fallback.txt"), 0, "log")

    def test_a_failed_measure_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.check_log("core", self.read("model_log_failed_measure.txt"), 0, "log")

    def test_a_non_zero_exit_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.check_log("comparators", self.read("model_log_sweep_fallback.txt"), 1, "log")

    def test_a_figure_not_printed_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.printed(self.read("model_log_sweep_fallback.txt"), "trl_f", "comparators")

    def test_a_short_row_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.rows(os.path.join(CASES, "model_reversals_short_row.txt"), 8, 2)

    def test_a_garbled_or_missing_file_fails(self):
        for name, columns in (("reading_garbled.txt", 2), ("empty.txt", 2), ("nothing.txt", 2)):
            with self.subTest(name=name):
                with self.assertRaises(mb.BenchError):
                    mb.rows(os.path.join(CASES, name), columns, None)

    def test_a_spectrum_must_rise_in_frequency(self):
        with self.assertRaises(mb.BenchError):
            mb.spectrum(os.path.join(CASES, "model_spectrum_falling.txt"))

    def test_a_point_given_twice_or_missing_fails(self):
        with self.assertRaises(mb.BenchError):
            mb.by_key([[1e3, 1.0], [1e3, 2.0]], (1e3,), "table")
        with self.assertRaises(mb.BenchError):
            mb.by_key([[1e3, 1.0]], (1e3, 1e4), "table")

    def test_outside_signoff_the_bench_stops(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "model_bench.py")],
                              capture_output=True, text=True, env=env)
        self.assertEqual(done.returncode, 1)
        self.assertIn("SIGNOFF_DIR", done.stderr)


if __name__ == "__main__":
    unittest.main()
