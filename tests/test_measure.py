"""Tests of the benches' measurement code (benches/measure.py): known answers, both orders where a
worst is picked, and bad inputs that must fail. Run: python3 -m unittest discover -s tests."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402


def loop_gain(a0, poles_hz, zeros_hz=(), points_per_decade=50, f_lo=1.0, f_hi=1e9):
    """(f, re, im) rows of T(s) = a0 prod(1 + s/wz) / prod(1 + s/wp)."""
    rows, count = [], int(points_per_decade * math.log10(f_hi / f_lo)) + 1
    for k in range(count):
        f = f_lo * 10 ** (k / points_per_decade)
        t = complex(a0)
        for p in poles_hz:
            t /= 1 + 1j * f / p
        for z in zeros_hz:
            t *= 1 + 1j * f / z
        rows.append((f, t.real, t.imag))
    return rows


def exact_pm(a0, poles_hz):
    """Phase margin of a0 / prod(1 + s/wp), by bisection on |T| = 1 (log f)."""
    lo, hi = 0.0, 12.0
    for _ in range(200):
        mid = (lo + hi) / 2
        f = 10 ** mid
        mag = abs(a0) / math.prod(abs(1 + 1j * f / p) for p in poles_hz)
        lo, hi = (mid, hi) if mag > 1 else (lo, mid)
    f = 10 ** lo
    phase = -sum(math.degrees(math.atan(f / p)) for p in poles_hz)
    return 180 + phase, f


class PhaseMargin(unittest.TestCase):
    def test_single_pole_is_ninety_degrees(self):
        pm, f_cross, a0 = measure.phase_margin(loop_gain(1e4, [10.0], f_lo=0.01))
        self.assertAlmostEqual(pm, 90.0, delta=0.1)
        self.assertAlmostEqual(f_cross, 1e5, delta=1e3)
        self.assertAlmostEqual(a0, 80.0, delta=0.01)

    def test_two_poles_match_the_exact_margin(self):
        for p2 in (3e4, 1e5, 3e5):
            want, f_want = exact_pm(1e4, [10.0, p2])
            pm, f_cross, _ = measure.phase_margin(loop_gain(1e4, [10.0, p2]))
            self.assertAlmostEqual(pm, want, delta=0.2)
            self.assertAlmostEqual(f_cross / f_want, 1.0, delta=0.01)

    def test_a_factor_of_two_in_the_second_pole_shows(self):
        pm_a, _, _ = measure.phase_margin(loop_gain(1e4, [10.0, 1e5]))
        pm_b, _, _ = measure.phase_margin(loop_gain(1e4, [10.0, 2e5]))
        self.assertGreater(pm_b - pm_a, 10)

    def test_the_sign_of_the_imaginary_part_matters(self):
        rows = loop_gain(1e4, [10.0, 1e5])
        pm, _, _ = measure.phase_margin(rows)
        flipped = [(f, re, -im) for f, re, im in rows]
        pm_flipped, _, _ = measure.phase_margin(flipped)
        self.assertGreater(abs(pm - pm_flipped), 50)

    def test_three_poles_unwrap_past_minus_180(self):
        want, _ = exact_pm(1e5, [10.0, 3e5, 3e5])
        pm, _, _ = measure.phase_margin(loop_gain(1e5, [10.0, 3e5, 3e5]))
        self.assertAlmostEqual(pm, want, delta=0.3)
        self.assertLess(pm, 0)

    def test_the_lowest_of_two_crossings_is_taken_in_either_order(self):
        # |T| falls through 1, rises above it again and falls through a second time; the phase
        # is held flat across each crossing, so each margin is exact.
        def rows(first, second):
            shape = [(1e1, 10.0, 0.0), (1e2, 5.0, first), (1e3, 0.5, first),
                     (1e4, 2.0, second), (1e5, 0.5, second)]
            return [(f, m * math.cos(math.radians(p)), m * math.sin(math.radians(p))) for f, m, p in shape]
        pm, _, _ = measure.phase_margin(rows(-120.0, -150.0))
        self.assertAlmostEqual(pm, 30.0, delta=1e-9)
        pm, _, _ = measure.phase_margin(rows(-150.0, -120.0))
        self.assertAlmostEqual(pm, 30.0, delta=1e-9)

    def test_no_crossing_fails(self):
        with self.assertRaises(measure.BadInput):
            measure.phase_margin(loop_gain(1e4, [10.0], f_hi=1e3))

    def test_no_gain_fails(self):
        with self.assertRaises(measure.BadInput):
            measure.phase_margin(loop_gain(0.5, [10.0]))

    def test_inverted_loop_fails(self):
        rows = [(f, -re, -im) for f, re, im in loop_gain(1e4, [10.0, 1e5])]
        with self.assertRaises(measure.BadInput):
            measure.phase_margin(rows)

    def test_falling_frequencies_fail(self):
        with self.assertRaises(measure.BadInput):
            measure.phase_margin(list(reversed(loop_gain(1e4, [10.0]))))


class WorstMargin(unittest.TestCase):
    def test_the_worst_loop_is_taken_in_either_order(self):
        good = loop_gain(1e4, [10.0, 1e6])
        poor = loop_gain(1e4, [10.0, 1e5])
        want, _ = exact_pm(1e4, [10.0, 1e5])
        for loops in ([good, poor], [poor, good]):
            pm, _, _ = measure.worst_margin(loops)
            self.assertAlmostEqual(pm, want, delta=0.2)

    def test_one_bad_loop_among_good_ones_fails(self):
        good = loop_gain(1e4, [10.0, 1e6])
        with self.assertRaises(measure.BadInput):
            measure.worst_margin([good, good[:2]])

    def test_no_loop_fails(self):
        with self.assertRaises(measure.BadInput):
            measure.worst_margin([])


class Trim(unittest.TestCase):
    def periods(self, alpha=0.5e-9, offset=40e-9, bow=None):
        bow = bow or {}
        return {r: (alpha * r + offset) * (1 + bow.get(r, 0.0)) for r in (1e3, 1e4, 1e5, 1e6)}

    def test_a_straight_line_leaves_nothing(self):
        e10, e100, worst = measure.trim(self.periods())
        self.assertAlmostEqual(e10, 0.0, delta=1e-9)
        self.assertAlmostEqual(e100, 0.0, delta=1e-9)
        self.assertAlmostEqual(worst, 0.0, delta=1e-9)

    def test_a_known_bow_at_10k(self):
        p = self.periods(bow={1e4: 0.004})
        e10, e100, worst = measure.trim(p)
        # the line through 1 k and 1 M is the unbowed one, so the error is the bow referred to R
        want = 100 * 0.004 * (0.5e-9 * 1e4 + 40e-9) / (0.5e-9 * 1e4)
        self.assertAlmostEqual(e10, want, delta=1e-6)
        self.assertAlmostEqual(e100, 0.0, delta=1e-9)
        self.assertAlmostEqual(worst, want, delta=1e-6)

    def test_the_worst_is_taken_in_either_order_and_by_magnitude(self):
        _, _, worst_a = measure.trim(self.periods(bow={1e4: -0.003, 1e5: 0.001}))
        _, _, worst_b = measure.trim(self.periods(bow={1e4: 0.001, 1e5: -0.003}))
        self.assertAlmostEqual(worst_a, 100 * 0.003 * (5e-6 + 40e-9) / 5e-6, delta=1e-6)
        self.assertAlmostEqual(worst_b, 100 * 0.003 * (50e-6 + 40e-9) / 50e-6, delta=1e-6)

    def test_a_missing_point_fails(self):
        p = self.periods()
        del p[1e6]
        with self.assertRaises(measure.BadInput):
            measure.trim(p)

    def test_a_falling_period_fails(self):
        p = self.periods()
        p[1e3], p[1e6] = p[1e6], p[1e3]
        with self.assertRaises(measure.BadInput):
            measure.trim(p)


class Spread(unittest.TestCase):
    def test_known_spread_in_either_order(self):
        self.assertAlmostEqual(measure.spread([99.0, 100.0, 101.5], 100.0), 2.5)
        self.assertAlmostEqual(measure.spread([101.5, 100.0, 99.0], 100.0), 2.5)

    def test_one_value_fails(self):
        with self.assertRaises(measure.BadInput):
            measure.spread([1.0], 1.0)


class Reading(unittest.TestCase):
    def test_a_known_count(self):
        # 10 kOhm: T = 5 us = 50 clocks; 6 periods in 300 clocks
        r, err = measure.reading(6, 300, 1e4)
        self.assertAlmostEqual(r, 1e4)
        self.assertAlmostEqual(err, 0.0)
        r, err = measure.reading(6, 303, 1e4)
        self.assertAlmostEqual(err, 1.0)
        r, err = measure.reading(6, 150, 1e4)
        self.assertAlmostEqual(err, -50.0)

    def test_counts_swapped_are_far_off(self):
        _, err = measure.reading(300, 6, 1e4)
        self.assertLess(err, -99)

    def test_zero_or_fractional_counts_fail(self):
        for n_per, n_clk in ((0, 300), (6, 0), (6.5, 300)):
            with self.assertRaises(measure.BadInput):
                measure.reading(n_per, n_clk, 1e4)


def square_wave(edges, t_end, high=1.2, step=10e-9):
    """(t, v) rows of a wave that rises at each time in edges and falls half a period later."""
    rows, t, k = [], 0.0, 0
    falls = [(a + b) / 2 for a, b in zip(edges, edges[1:])] + [edges[-1] + 1.0]
    while t <= t_end:
        level = any(a <= t < f for a, f in zip(edges, falls))
        rows.append((t, high if level else 0.0))
        t += step
    return rows


class StartUp(unittest.TestCase):
    def test_a_steady_wave_starts_at_its_first_period(self):
        edges = [1e-6 + 5e-6 * k for k in range(8)]
        self.assertAlmostEqual(measure.start_time(edges, 0.0), 6e-6, delta=1e-12)

    def test_a_long_first_period_is_waited_out(self):
        # periods 15, 5.2, 5.04, then 5 us: the first within 1 % ends at the fourth edge
        edges = [0.0, 15e-6, 20.2e-6, 25.24e-6] + [25.24e-6 + 5e-6 * k for k in range(1, 6)]
        self.assertAlmostEqual(measure.start_time(edges, 0.0), 25.24e-6, delta=1e-12)
        self.assertAlmostEqual(measure.start_time(edges, 2e-6), 23.24e-6, delta=1e-12)

    def test_a_wave_that_has_not_settled_fails(self):
        edges = [0.0]
        for k in range(8):
            edges.append(edges[-1] + 5e-6 * (1 + 0.1 * (-1) ** k))
        with self.assertRaises(measure.BadInput):
            measure.start_time(edges, 0.0)

    def test_too_few_edges_fail(self):
        with self.assertRaises(measure.BadInput):
            measure.start_time([0.0, 5e-6, 10e-6], 0.0)

    def test_edges_are_found_rising_only_and_interpolated(self):
        rows = [(0.0, 0.0), (1.0, 1.0), (2.0, 0.0), (3.0, 0.0), (4.0, 1.2)]
        self.assertEqual(measure.rising_edges(rows, 0.6), [0.6, 3.5])


class Settle(unittest.TestCase):
    def test_an_exponential_settles_at_its_known_time(self):
        # 1 + e^-(t - 1)/tau after t0 = 1: within 1 % once e^-x < 0.01, x = tau ln 100
        tau = 10e-6
        rows = [(k * 1e-7, 2.0 if k * 1e-7 < 1e-6 else 1 + math.exp(-(k * 1e-7 - 1e-6) / tau))
                for k in range(20000)]
        t, final = measure.settle_time(rows, 1e-6)
        self.assertAlmostEqual(t, tau * math.log(100), delta=2e-7)
        self.assertAlmostEqual(final, 1.0, delta=1e-6)

    def test_a_falling_and_a_rising_approach_settle_alike(self):
        tau = 10e-6
        for sign in (1, -1):
            rows = [(k * 1e-7, 1 + sign * math.exp(-k * 1e-7 / tau)) for k in range(20000)]
            t, _ = measure.settle_time(rows, 0.0)
            self.assertAlmostEqual(t, tau * math.log(100), delta=2e-7)

    def test_short_spikes_are_passed_over_and_long_ones_are_not(self):
        # settled at 46 us (tau 10 us); 15 ns spikes at 200 and 300 us, a 3 us step at 400 us
        tau = 10e-6

        def wave(t):
            v = 1 + math.exp(-t / tau)
            if 200e-6 <= t < 200.015e-6 or 300e-6 <= t < 300.015e-6:
                v += 20
            if 400e-6 <= t < 403e-6:
                v *= 1.05
            return v
        rows = [(k * 5e-9, wave(k * 5e-9)) for k in range(120000)]
        t, _ = measure.settle_time(rows, 0.0, spike=1e-6)
        self.assertAlmostEqual(t, 403e-6, delta=1e-8)
        rows = [(t, v) for t, v in rows if t < 380e-6]
        t, _ = measure.settle_time(rows, 0.0, spike=1e-6)
        self.assertAlmostEqual(t, tau * math.log(100), delta=1e-8)
        t, _ = measure.settle_time(rows, 0.0)
        self.assertAlmostEqual(t, 300.015e-6, delta=1e-8)

    def test_a_signal_still_moving_at_the_end_fails(self):
        rows = [(k * 1e-6, 1.0 + 0.01 * k) for k in range(100)]
        with self.assertRaises(measure.BadInput):
            measure.settle_time(rows, 0.0)


class CommandLine(unittest.TestCase):
    """The command exits 1 on a bad file and prints no figure."""

    def run_measure(self, *args):
        return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), *args],
                              capture_output=True, text=True)

    def test_bad_files_fail(self):
        cases = os.path.join(HERE, "cases")
        for command, name in (("pm", "loop_garbled.txt"), ("pm", "loop_short_row.txt"),
                              ("pm", "loop_freq_mismatch.txt"), ("pm", "empty.txt"),
                              ("pm", "no_such_file.txt"), ("trim", "trim_missing_1meg.txt"),
                              ("reading", "reading_garbled.txt"), ("trim", "empty.txt"),
                              ("reading", "reading_no_osc.txt"), ("reading", "reading_no_status.txt"),
                              ("startup", "wave_garbled.txt"), ("settle", "wave_garbled.txt"),
                              ("settle", "wave_time_falls.txt")):
            if command == "startup":
                done = self.run_measure(command, "0", "0.6", os.path.join(cases, name))
            elif command == "settle":
                done = self.run_measure(command, "0", os.path.join(cases, name))
            else:
                done = self.run_measure(command, os.path.join(cases, name))
            self.assertEqual(done.returncode, 1, f"{command} {name}")
            self.assertNotIn(" = ", done.stdout, f"{command} {name}")

    def test_a_good_loop_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "loop.txt")
            with open(path, "w") as out:
                for f, re, im in loop_gain(1e4, [10.0, 1e5]):
                    out.write(f"{f:.9e} {re:.9e} {f:.9e} {im:.9e}\n")
            done = self.run_measure("pm", path)
        self.assertEqual(done.returncode, 0, done.stderr)
        want, _ = exact_pm(1e4, [10.0, 1e5])
        pm = float(done.stdout.split("pm_deg = ")[1].split()[0])
        self.assertAlmostEqual(pm, want, delta=0.2)

    def test_a_good_reading_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "counts.txt")
            with open(path, "w") as out:
                out.write("n_per 6\nn_clk 303\nstatus 0\nr_ohm 10000\n")
            done = self.run_measure("reading", path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("r_err_pct = 1.00000", done.stdout)

    def test_a_good_trim_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "periods.txt")
            with open(path, "w") as out:
                for r in (1e3, 1e4, 1e5, 1e6):
                    out.write(f"t{r:.0f} {0.5e-9 * r * (1.002 if r == 1e5 else 1):.9e}\n")
            done = self.run_measure("trim", path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("err_100k_pct = 0.20000", done.stdout)
        self.assertIn("err_max_pct = 0.20000", done.stdout)

    def test_the_slowest_start_up_is_taken_in_either_order(self):
        quick = square_wave([1e-6 + 5e-6 * k for k in range(8)], 40e-6)
        slow = square_wave([0.0, 15e-6] + [15e-6 + 5e-6 * k for k in range(1, 7)], 50e-6)
        with tempfile.TemporaryDirectory() as folder:
            names = []
            for label, rows in (("quick", quick), ("slow", slow)):
                names.append(os.path.join(folder, label + ".txt"))
                with open(names[-1], "w") as out:
                    out.writelines(f"{t:.9e} {v:.6e}\n" for t, v in rows)
            outputs = [self.run_measure("startup", "0", "0.6", *order) for order in (names, names[::-1])]
        for done in outputs:
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertAlmostEqual(float(done.stdout.split("t_start_us = ")[1].split()[0]), 20.0, delta=0.02)


if __name__ == "__main__":
    unittest.main()
