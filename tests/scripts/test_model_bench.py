# ==============================================================================
# test_model_bench.py  model bench parsing and comparison
# ==============================================================================
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import model_bench as bench  # noqa: E402

# Block figures of a made-up network with R1 = 30k, R2 = 300k and Rt = 600k
# a side, so beta = (R1 || Rt)/(R2 + R1 || Rt) = 0.0869565 and alpha/beta = 10
BLOCK_FIGURES = {
    "alpha_vv":       0.869565,
    "beta_vv":        0.0869565,
    "gamma_vv":      -0.0434783,
    "aol_db":         80.0,
    "loop_dc_db":     58.79,
    "crossover_khz":  180.0,
    "pm_deg":         87.0,
    "vout_zero_v":    2.0e-3,
    "vocm_v":        -3.0e-3,
    "outp_high_v":    0.86,
    "outn_low_v":     0.002,
    "outp_low_v":     0.004,
    "outn_high_v":    0.84,
    "vout_shorted_v": -1.0e-4,
    "rrl_tau_us":     45.0,
    "rrl_start_mv":   30.0,
    "rrl_residue_mv": 0.09,
}


class ReadFigures(unittest.TestCase):
    LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
aol_db = 8.258377916e+01
crossover_khz = 1.797482e+02
loop_fu             =  1.797482e+05
vout_zero_v = -1.6966e-10
"""

    def test_values(self):
        figures = bench.read_figures(self.LOG, ["aol_db", "crossover_khz", "vout_zero_v"], "log")
        self.assertAlmostEqual(figures["aol_db"], 82.58377916)
        self.assertAlmostEqual(figures["crossover_khz"], 179.7482)
        self.assertAlmostEqual(figures["vout_zero_v"], -1.6966e-10)

    def test_missing(self):
        with self.assertRaises(bench.BenchError):
            bench.read_figures(self.LOG, ["pm_deg"], "log")

    def test_twice(self):
        with self.assertRaises(bench.BenchError):
            bench.read_figures(self.LOG + "aol_db = 1\n", ["aol_db"], "log")

    def test_garbled(self):
        for value in ["8.2e+", "nan", "inf", "82 dB", "", "--1"]:
            with self.subTest(value=value), self.assertRaises(bench.BenchError):
                bench.read_figures(f"aol_db = {value}\n", ["aol_db"], "log")

    def test_log_errors(self):
        for line in ["Error: measure loop_fu failed!", "doAnalyses: TRAN:  Timestep too small",
                     "Warning: no such vector loop_db", "tran simulation(s) aborted"]:
            with self.subTest(line=line), self.assertRaises(bench.BenchError):
                bench.check_log("Circuit: x\n" + line + "\n", "log")
        bench.check_log("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n", "log")


class WholePeriodMean(unittest.TestCase):
    @staticmethod
    def square(level, ripple, step=100.0, stop=250e3, period=50e3):
        samples = []
        time = 0.0
        while time < stop:
            sign = 1.0 if (time % period) < period / 2 else -1.0
            samples.append((time, level + sign * ripple))
            time += step
        return samples

    def test_ripple_cancels(self):
        samples = self.square(0.1, 0.01)
        mean = bench.whole_period_mean(samples, 150e3, 50e3, 2)
        self.assertAlmostEqual(mean, 0.1, places=9)

    def test_half_period_shows_ripple(self):
        samples = self.square(0.1, 0.01)
        mean = bench.whole_period_mean(samples, 150e3, 25e3, 1)
        self.assertAlmostEqual(mean, 0.11, places=9)

    def test_sign_kept(self):
        samples = self.square(-0.05, 0.002)
        self.assertAlmostEqual(bench.whole_period_mean(samples, 100e3, 50e3, 3), -0.05, places=9)

    def test_window_not_covered(self):
        samples = self.square(0.1, 0.01, stop=200e3)
        with self.assertRaises(bench.BenchError):
            bench.whole_period_mean(samples, 150e3, 50e3, 2)

    def test_sparse_samples(self):
        samples = self.square(0.1, 0.0, step=40e3)
        with self.assertRaises(bench.BenchError):
            bench.whole_period_mean(samples, 80e3, 50e3, 2)

    def test_times_out_of_order(self):
        samples = self.square(0.1, 0.01)
        samples[10], samples[11] = samples[11], samples[10]
        with self.assertRaises(bench.BenchError):
            bench.whole_period_mean(samples, 150e3, 50e3, 2)


class ReadSamples(unittest.TestCase):
    def test_values(self):
        samples = bench.read_samples("0.000000 1.5e-03\n100.000000 -2.0e-03\n", "file")
        self.assertEqual(samples, [(0.0, 1.5e-3), (100.0, -2.0e-3)])

    def test_garbled(self):
        for text in ["", "0.0\n", "0.0 x\n", "0.0 1.0 2.0\n"]:
            with self.subTest(text=text), self.assertRaises(bench.BenchError):
                bench.read_samples(text, "file")


class ErrorPct(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(bench.error_pct(0.1005, 0.1), 0.5)
        self.assertAlmostEqual(bench.error_pct(0.0995, 0.1), 0.5)

    def test_both_orders(self):
        self.assertAlmostEqual(bench.error_pct(0.2, 0.1), 100.0)
        self.assertAlmostEqual(bench.error_pct(0.1, 0.2), 50.0)

    def test_swapped_sign(self):
        self.assertAlmostEqual(bench.error_pct(-0.1, 0.1), 200.0)

    def test_no_reference(self):
        for model, transistor in [(0.1, 0.0), (math.nan, 0.1), (0.1, math.inf)]:
            with self.subTest(model=model, transistor=transistor), \
                    self.assertRaises(bench.BenchError):
                bench.error_pct(model, transistor)


class ModelParameters(unittest.TestCase):
    def test_known(self):
        parameters = bench.model_parameters(BLOCK_FIGURES)
        gain = 10.0 * bench.loop_fraction(80.0, 0.0869565)
        self.assertAlmostEqual(parameters["k_vv"], 10.0, places=4)
        self.assertAlmostEqual(parameters["step_ratio_vv"], 0.5, places=4)
        self.assertAlmostEqual(gain, 9.98851, places=4)
        self.assertAlmostEqual(parameters["offset_unchopped_uv"], 2.0e-3 / gain * 1e6, places=6)
        self.assertAlmostEqual(parameters["offset_uv"], -1.0e-4 / gain * 1e6, places=6)
        self.assertAlmostEqual(parameters["vocm_offset_mv"], -3.0)
        self.assertAlmostEqual(parameters["vout_low_v"], 0.003)
        self.assertAlmostEqual(parameters["vout_high_v"], 0.85)
        self.assertEqual(parameters["crossover_khz"], 180.0)
        self.assertEqual(parameters["rrl_tau_us"], 45.0)
        self.assertAlmostEqual(parameters["rrl_residue"], 0.003)

    def test_bad_beta(self):
        for beta in [0.0, -0.087, 1.5]:
            figures = dict(BLOCK_FIGURES, beta_vv=beta)
            with self.subTest(beta=beta), self.assertRaises(bench.BenchError):
                bench.model_parameters(figures)

    def test_limits_out_of_order(self):
        figures = dict(BLOCK_FIGURES, outp_high_v=0.001, outn_high_v=0.001)
        with self.assertRaises(bench.BenchError):
            bench.model_parameters(figures)

    def test_bad_ripple_loop(self):
        for change in [{"rrl_tau_us": 0.0}, {"rrl_tau_us": -45.0}, {"rrl_start_mv": 0.0},
                       {"rrl_residue_mv": 30.0}, {"rrl_residue_mv": -0.09}]:
            figures = dict(BLOCK_FIGURES, **change)
            with self.subTest(change=change), self.assertRaises(bench.BenchError):
                bench.model_parameters(figures)

    def test_missing_figure(self):
        figures = dict(BLOCK_FIGURES)
        del figures["vout_shorted_v"]
        with self.assertRaises(bench.BenchError):
            bench.model_parameters(figures)


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        parameters = bench.model_parameters(BLOCK_FIGURES)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_params.txt"
            bench.write_parameters(path, parameters, "tt")
            read = bench.read_parameters(path)
        self.assertEqual(set(read), set(parameters))
        for name, value in parameters.items():
            self.assertAlmostEqual(read[name], value, places=6)

    def test_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_params.txt"
            path.write_text("# header\nk_vv = ten\n")
            with self.assertRaises(bench.BenchError):
                bench.read_parameters(path)
            path.write_text("# header only\n")
            with self.assertRaises(bench.BenchError):
                bench.read_parameters(path)


class Environment(unittest.TestCase):
    def test_no_run_folder(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ)
                 if name.startswith("SIGNOFF_")}
        try:
            self.assertNotEqual(bench.main([]), 0)
        finally:
            os.environ.update(saved)


if __name__ == "__main__":
    unittest.main()
