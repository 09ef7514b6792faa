# ==============================================================================
# test_model_sweep.py  gain error rows of the model sweep
# ==============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import model_sweep as sweep  # noqa: E402


class GainError(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(sweep.gain_error_pct(0.025, 0.2495), -0.2)
        self.assertAlmostEqual(sweep.gain_error_pct(0.010, 0.1001), 0.1)

    def test_factor_two_and_sign(self):
        self.assertAlmostEqual(sweep.gain_error_pct(0.025, 0.125), -50.0)
        self.assertAlmostEqual(sweep.gain_error_pct(0.025, -0.25), -200.0)

    def test_zero_input(self):
        self.assertIsNone(sweep.gain_error_pct(0.0, 2.8e-6))


class Rows(unittest.TestCase):
    def test_format(self):
        lines = sweep.format_rows("tt", [(0, 0.00278, None), (25, 249.787, -0.0852)])
        self.assertEqual(lines, ["tt,0,0.00278,", "tt,25,249.78700,-0.08520"])


class Arguments(unittest.TestCase):
    def test_garbled_pair(self):
        self.assertEqual(sweep.main(["tt", "--source", "test", "-o", "/dev/null"]), 1)

    def test_missing_file(self):
        self.assertEqual(sweep.main(["tt=/nonexistent/model_params.txt", "--source", "test",
                                     "-o", "/dev/null"]), 1)


if __name__ == "__main__":
    unittest.main()
