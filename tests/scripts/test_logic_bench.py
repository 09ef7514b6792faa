# ==============================================================================
# test_logic_bench.py  reading the Icarus benches' output
# ==============================================================================
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import logic_bench  # noqa: E402

BENCH_PASS = """\
NOTE sequence at 0 mV: step 200.012 mV at 0.0 mV input, 100 and 300 readings
checks run: 614, failed: 0
verif/logic_tb.sv:470: $finish called at 17412500000 (1ps)
"""

BENCH_FAIL = """\
FAIL at 512.500 us: outputs chop_en 0 step_on 0 READ_OFF 0 READ_ON 0 read as HOLD, expected RUN
FAIL at 537.500 us: sequence at 0 mV: chop_en fell before TEST passed the synchroniser
checks run: 618, failed: 2
"""

RESET_PASS = """\
NOTE TEST driven low from the reset
clocks checked: 24, unknown outputs: 0
"""

RESET_UNKNOWN = """\
UNKNOWN at 75.000 us: chop_en is x
UNKNOWN at 125.000 us: chop_en is x
UNKNOWN at 175.000 us: chop_en is x
clocks checked: 24, unknown outputs: 3
"""


class Bench(unittest.TestCase):
    def test_known_pass(self):
        self.assertEqual(logic_bench.read_bench(BENCH_PASS), (614, 0))

    def test_known_failures(self):
        self.assertEqual(logic_bench.read_bench(BENCH_FAIL), (618, 2))

    def test_missing_summary(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_bench("NOTE sequence at 0 mV\n")

    def test_garbled_summary(self):
        for line in ("checks run: 614, failed: none", "checks run: 614 failed: 0", "checks run: 614, failed: -1"):
            with self.subTest(line=line), self.assertRaises(logic_bench.BenchError):
                logic_bench.read_bench(line + "\n")

    def test_two_summaries(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_bench(BENCH_PASS + "checks run: 614, failed: 0\n")

    def test_no_check(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_bench("checks run: 0, failed: 0\n")

    def test_count_disagrees_with_fail_lines(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_bench(BENCH_FAIL.replace("failed: 2", "failed: 0"))

    def test_simulator_error(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_bench("FATAL: verif/logic_tb.sv:470: bench did not finish\n" + BENCH_PASS)


class Reset(unittest.TestCase):
    def test_known_pass(self):
        self.assertEqual(logic_bench.read_reset(RESET_PASS), (24, 0))

    def test_known_unknowns(self):
        self.assertEqual(logic_bench.read_reset(RESET_UNKNOWN), (24, 3))

    def test_missing_count(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_reset("clocks checked: 24\n")

    def test_garbled_line(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_reset("clocks checked: 24, unknown outputs: x\n")

    def test_no_clock(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_reset("clocks checked: 0, unknown outputs: 0\n")


if __name__ == "__main__":
    unittest.main()
