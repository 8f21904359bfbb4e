# Tests of the model bench's measurements

import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_measure as measure  # noqa: E402

T_IN = 100e-9
TAU = 20e-9


def exponential_step(v0, v1, tau=TAU, t_in=T_IN, stop=1.0e-6, dt=0.1e-9):
    """Source steps at t_in; the output follows with one time constant."""
    time, source, output = [], [], []
    for k in range(int(stop / dt) + 1):
        t = k * dt
        time.append(t)
        source.append(v0 if t < t_in else v1)
        output.append(v0 if t < t_in else v1 + (v0 - v1) * math.exp(-(t - t_in) / tau))
    return time, source, output


class EdgeFigures(unittest.TestCase):
    def test_exponential_rise_settles_on_time(self):
        # From 0.8 V to 1.6 V, 1 mV is left after tau ln(800)
        time, source, output = exponential_step(0.8, 1.6)
        figures = measure.edge_figures(time, source, output, 50e-9, 1.0e-6, True)
        expected = TAU * math.log(0.8 / 1e-3)
        print(f"rise: settle {figures['settle_s'] * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
        self.assertAlmostEqual(figures["settle_s"], expected, delta=0.3e-9)
        self.assertAlmostEqual(figures["final"], 1.6, delta=1e-6)
        self.assertLess(figures["overshoot"], 1e-9)

    def test_exponential_fall_and_a_halved_time_constant(self):
        time, source, output = exponential_step(1.6, 0.8, tau=TAU / 2)
        figures = measure.edge_figures(time, source, output, 50e-9, 1.0e-6, False)
        self.assertAlmostEqual(figures["settle_s"], TAU / 2 * math.log(0.8 / 1e-3), delta=0.3e-9)

    def test_swapped_edge_fails(self):
        time, source, output = exponential_step(0.8, 1.6)
        with self.assertRaises(measure.MeasureError):
            measure.edge_figures(time, source, output, 50e-9, 1.0e-6, False)

    def test_overshoot_and_its_sign(self):
        # A 5 mV bump above the final value on a rise, below it on a fall
        for v0, v1, rising in ((0.8, 1.6, True), (1.6, 0.8, False)):
            time, source, output = exponential_step(v0, v1)
            sign = 1 if rising else -1
            output = [v + sign * 5e-3 * math.exp(-((t - 300e-9) / 10e-9) ** 2)
                      for t, v in zip(time, output)]
            figures = measure.edge_figures(time, source, output, 50e-9, 1.0e-6, rising)
            self.assertAlmostEqual(figures["overshoot"], 5e-3, delta=0.05e-3)
            # The bump's last 1 mV crossing sets the settling time
            self.assertGreater(figures["settle_s"], 300e-9 - T_IN)

    def test_slew_of_a_ramp(self):
        # 10 V/us for 80 ns, then flat
        time, source, output = [], [], []
        for k in range(10001):
            t = k * 0.1e-9
            time.append(t)
            source.append(0.8 if t < T_IN else 1.6)
            output.append(0.8 + min(max(t - T_IN, 0.0), 80e-9) * 10e6)
        figures = measure.edge_figures(time, source, output, 50e-9, 1.0e-6, True)
        self.assertAlmostEqual(figures["slew"], 10e6, delta=0.05e6)
        self.assertAlmostEqual(figures["settle_s"], 80e-9 - 0.1e-9, delta=0.3e-9)

    def test_unsettled_output_fails(self):
        time, source, output = exponential_step(0.8, 1.6, tau=300e-9)
        with self.assertRaises(measure.MeasureError):
            measure.edge_figures(time, source, output, 50e-9, 1.0e-6, True)

    def test_short_waveform_fails(self):
        time, source, output = exponential_step(0.8, 1.6, stop=0.5e-6)
        with self.assertRaises(measure.MeasureError):
            measure.edge_figures(time, source, output, 50e-9, 1.0e-6, True)


class WindowMean(unittest.TestCase):
    def test_time_weighted_on_uneven_steps(self):
        # 0 V for 1 s, a ramp over 0.5 s, then 1 V for 2.5 s: 2.75 V s over 4 s
        t, v = [0.0, 1.0, 1.5, 4.0], [0.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(measure.window_mean(t, v, 0.0, 4.0), 2.75 / 4)
        self.assertAlmostEqual(measure.window_mean(t, v, 1.25, 4.0), (0.25 * 0.75 + 2.5) / 2.75)

    def test_window_outside_the_waveform_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.window_mean([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, 5.0)


class Crossings(unittest.TestCase):
    def test_first_crossing_in_each_direction(self):
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        v = [0.0, 1.0, 3.0, 3.0, 0.0]
        self.assertAlmostEqual(measure.crossing(t, v, 2.0, 0.0, 4.0, True), 1.5)
        self.assertAlmostEqual(measure.crossing(t, v, 2.0, 0.0, 4.0, False), 3 + 1 / 3)

    def test_no_crossing_in_that_direction_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossing([0.0, 1.0, 2.0], [3.0, 1.0, 0.0], 2.0, 0.0, 2.0, True)


class WorstEdge(unittest.TestCase):
    def test_worst_of_both_edges_in_both_orders(self):
        self.assertAlmostEqual(measure.worst_edge_error(130e-9, 100e-9, 95e-9, 100e-9), 30.0)
        self.assertAlmostEqual(measure.worst_edge_error(95e-9, 100e-9, 130e-9, 100e-9), 30.0)

    def test_error_is_relative_to_the_transistors(self):
        # A model twice as slow is 100% off, one twice as fast 50%
        self.assertAlmostEqual(measure.error_pct(200.0, 100.0), 100.0)
        self.assertAlmostEqual(measure.error_pct(50.0, 100.0), 50.0)

    def test_no_transistor_figure_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst_edge_error(100e-9, 0.0, 100e-9, 100e-9)


class OpenLoop(unittest.TestCase):
    def sampled(self, a0, gbw, p2, z_inverse):
        freq = [10 ** (k / 50) for k in range(0, 451)]
        return freq, [measure.open_loop(f, a0, gbw, p2, z_inverse) for f in freq]

    def test_fit_recovers_a_known_response(self):
        for z_inverse in (-1 / 300e6, 1 / 200e6):
            freq, response = self.sampled(1e4, 12e6, 25e6, z_inverse)
            fit = measure.fit_open_loop(freq, response)
            self.assertAlmostEqual(fit["gbw_hz"] / 12e6, 1, delta=0.01)
            self.assertAlmostEqual(fit["p2_hz"] / 25e6, 1, delta=0.01)
            self.assertAlmostEqual(fit["z_inverse_s"] * 1e9, z_inverse * 1e9, delta=0.05)
            self.assertLess(fit["rms_log"], 1e-3)

    def test_margin_of_a_known_loop(self):
        # GBW/s with a second pole at GBW: crossing at 0.786 GBW, margin 90 - atan(0.786)
        f_u, margin = measure.model_margin(1e6, 10e6, 10e6, 0.0)
        x = math.sqrt((math.sqrt(5) - 1) / 2)
        self.assertAlmostEqual(f_u / 10e6, x, delta=0.002)
        self.assertAlmostEqual(margin, 90 - math.degrees(math.atan(x)), delta=0.05)

    def test_sampled_and_solved_margins_agree(self):
        freq, response = self.sampled(1e4, 12e6, 25e6, -1 / 300e6)
        sampled = measure.unity_crossing(freq, response)
        solved = measure.model_margin(1e4, 12e6, 25e6, -1 / 300e6)
        self.assertAlmostEqual(sampled[1], solved[1], delta=0.05)

    def test_right_half_plane_zero_costs_margin(self):
        left = measure.model_margin(1e4, 12e6, 25e6, 1 / 100e6)[1]
        right = measure.model_margin(1e4, 12e6, 25e6, -1 / 100e6)[1]
        self.assertGreater(left, right + 10)

    def test_response_without_crossing_fails(self):
        freq = [10 ** (k / 50) for k in range(0, 451)]
        with self.assertRaises(measure.MeasureError):
            measure.unity_crossing(freq, [complex(100, 0)] * len(freq))


class Tables(unittest.TestCase):
    def write(self, text):
        handle, path = tempfile.mkstemp(suffix=".txt")
        with os.fdopen(handle, "w") as table:
            table.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_reads_named_columns(self):
        path = self.write(" time a b\n 0 1 2\n 1 3 4\n 2 5 6\n")
        data = measure.read_table(path, ["time", "b"])
        self.assertEqual(data["b"], [2.0, 4.0, 6.0])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/table.txt", ["time"])

    def test_missing_column_fails(self):
        path = self.write("time a\n0 1\n1 2\n2 3\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path, ["time", "b"])

    def test_garbled_line_fails(self):
        for text in ("time a\n0 1\n1 x\n2 3\n", "time a\n0 1\n1\n2 3\n", "time a\n0 1\n1 nan\n2 3\n"):
            path = self.write(text)
            with self.assertRaises(measure.MeasureError):
                measure.read_table(path, ["time", "a"])

    def test_empty_table_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write("time a\n"), ["time", "a"], min_rows=1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
