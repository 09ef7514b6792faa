# ==============================================================================
# test_plot_data.py  readers and statistics of the datasheet curves
# ==============================================================================

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "scripts"))

from plot_data import (PlotError, figures, phase_ripple, read_columns, read_sweep, spread,  # noqa: E402
                       window_mean)


class TemporaryFile:
    def __init__(self, text):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "data.txt"
        self.path.write_text(text)

    def __enter__(self):
        return self.path

    def __exit__(self, *exc):
        self.folder.cleanup()


class Figures(unittest.TestCase):
    def test_known_answer(self):
        text = "Note: run\nvout_mv = 2.4966e+02\nstep_mv = 199.7\nstep_mv = -199.5\nx = abc\n"
        self.assertEqual(figures(text), {"vout_mv": [249.66], "step_mv": [199.7, -199.5]})

    def test_no_figures(self):
        self.assertEqual(figures("Error: no simulations run\n"), {})


class Columns(unittest.TestCase):
    def test_scale_and_values(self):
        with TemporaryFile(" 1e3  -2.0  1e3  90\n 2e3  -4.0  2e3  45\n") as path:
            scale, (first, second) = read_columns(path, 2)
        self.assertEqual(scale, [1e3, 2e3])
        self.assertEqual(first, [-2.0, -4.0])
        self.assertEqual(second, [90.0, 45.0])

    def test_wrong_column_count(self):
        with TemporaryFile("1 2 3\n") as path:
            with self.assertRaises(PlotError):
                read_columns(path, 2)

    def test_garbled_value(self):
        with TemporaryFile("1 nan? 1 2\n") as path:
            with self.assertRaises(PlotError):
                read_columns(path, 2)

    def test_empty_and_missing(self):
        with TemporaryFile("\n") as path:
            with self.assertRaises(PlotError):
                read_columns(path, 1)
        with self.assertRaises(PlotError):
            read_columns(pathlib.Path("/nonexistent/data.txt"), 1)


class Sweep(unittest.TestCase):
    RECORD = ("# header\ncorner,vin_mv,vout_mv,gain_error_pct\n"
              "tt,0,0.003,\ntt,1,9.994,-0.057\nfast_hot,1,9.987,-0.134\n")

    def test_known_answer(self):
        with TemporaryFile(self.RECORD) as path:
            curves = read_sweep(path)
        self.assertEqual(curves["tt"], ([9.994], [-0.057]))
        self.assertEqual(curves["fast_hot"], ([9.987], [-0.134]))

    def test_garbled_row(self):
        with TemporaryFile(self.RECORD + "tt,2,19.98\n") as path:
            with self.assertRaises(PlotError):
                read_sweep(path)
        with TemporaryFile(self.RECORD + "tt,2,19.98,low\n") as path:
            with self.assertRaises(PlotError):
                read_sweep(path)

    def test_header_only(self):
        with TemporaryFile("corner,vin_mv,vout_mv,gain_error_pct\n") as path:
            with self.assertRaises(PlotError):
                read_sweep(path)


class Means(unittest.TestCase):
    def test_ramp_between_points(self):
        # v = t on 0 to 4, read over 1.5 to 3.5
        self.assertAlmostEqual(window_mean([0.0, 2.0, 4.0], [0.0, 2.0, 4.0], 1.5, 3.5), 2.5)

    def test_step_on_repeated_time(self):
        time, values = [0.0, 1.0, 1.0, 2.0], [0.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(window_mean(time, values, 0.5, 2.0), 2 / 3)

    def test_outside_trace(self):
        with self.assertRaises(PlotError):
            window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)

    def test_end_rounded_past_trace(self):
        time = [0.0, 3e-4, 6e-4]
        self.assertAlmostEqual(window_mean(time, [1.0, 1.0, 1.0], 5.5e-4, 11 * 50e-6 + 50e-6), 1.0)

    def test_square_wave_ripple(self):
        # 1 in phase B (first 52 %), 3 in phase A, for two periods
        time, values = [], []
        for index in range(2):
            begin = index * 50e-6
            for moment, value in ((begin, 1.0), (begin + 26e-6, 1.0), (begin + 26e-6, 3.0),
                                  (begin + 50e-6, 3.0)):
                time.append(moment)
                values.append(value)
        ripple = phase_ripple(time, values, range(2))
        self.assertAlmostEqual(ripple[0], 2.0)
        self.assertAlmostEqual(ripple[1], 2.0)


class Spread(unittest.TestCase):
    def test_known_answer(self):
        # mean 2, sample sigma 1
        low, high = spread([1.0, 2.0, 3.0])
        self.assertAlmostEqual(low, -1.0)
        self.assertAlmostEqual(high, 5.0)

    def test_order_does_not_matter(self):
        self.assertEqual(spread([3.0, -1.0, 7.0]), spread([7.0, 3.0, -1.0]))

    def test_one_sample(self):
        with self.assertRaises(PlotError):
            spread([1.0])


if __name__ == "__main__":
    unittest.main()
