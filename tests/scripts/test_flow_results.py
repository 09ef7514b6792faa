# ==============================================================================
# test_flow_results.py  flow report reader on small cases
# ==============================================================================
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))
import results  # noqa: E402

ROUTE_LOG = """
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_REPORT = """violation type: Short
	srcs: net1 net2
	bbox = ( 1.2, 3.4 ) - ( 1.5, 3.6 ) on Layer Metal2
violation type: Metal2.Spacing
	srcs: net3 net4
	bbox = ( 2.2, 3.4 ) - ( 2.5, 3.6 ) on Layer Metal2
"""

FINISH = """
==========================================================================
finish max_slew_check_slack
--------------------------------------------------------------------------
0.8680983781814575

==========================================================================
finish max_fanout_check_slack
--------------------------------------------------------------------------
0.0

==========================================================================
finish max_capacitance_check_slack
--------------------------------------------------------------------------
{cap}
"""

SLOW = "slow setup_slack_ns 4.2409\nslow hold_slack_ns 0.2467\n"
FAST = "fast setup_slack_ns 4.6891\nfast hold_slack_ns 0.0756\n"
DESIGN = "design cell_count 52\ndesign fill_count 293\ndesign cell_area_um2 829.18\ndesign area_um2 6394.40\n"


class Routing(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(results.route_violations("", ROUTE_LOG), 0)
        self.assertEqual(results.antenna_violations(ROUTE_LOG), 0)

    def test_report_entries_count(self):
        self.assertEqual(results.route_violations(DRC_REPORT, ROUTE_LOG), 2)

    def test_last_router_count(self):
        self.assertEqual(results.route_violations("", ROUTE_LOG.replace("= 0.", "= 5.")), 5)

    def test_log_without_count_fails(self):
        with self.assertRaises(results.ReportError):
            results.route_violations("", "[INFO DRT-0195] Start detailed routing.\n")

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(results.ReportError):
            results.route_violations("Short at 1.2 3.4\n", ROUTE_LOG)

    def test_electrical(self):
        self.assertEqual(results.electrical_violations(FINISH.format(cap="0.25")), 0)
        self.assertEqual(results.electrical_violations(FINISH.format(cap="-0.1")), 1)
        with self.assertRaises(results.ReportError):
            results.electrical_violations(FINISH.format(cap="n/a"))


class Timing(unittest.TestCase):
    def test_known_answer(self):
        figures = results.worst_slacks({"slow": SLOW, "fast": FAST})
        self.assertEqual(figures["setup_slack_ns"], 4.2409)
        self.assertEqual(figures["hold_slack_ns"], 0.0756)
        self.assertEqual(figures["hold_slack_slow_ns"], 0.2467)

    def test_worst_in_either_order(self):
        low_slow = {"slow": "slow setup_slack_ns -0.5\nslow hold_slack_ns 0.3\n",
                    "fast": "fast setup_slack_ns 0.2\nfast hold_slack_ns -0.1\n"}
        low_fast = {"slow": "slow setup_slack_ns 0.2\nslow hold_slack_ns -0.1\n",
                    "fast": "fast setup_slack_ns -0.5\nfast hold_slack_ns 0.3\n"}
        for timing in (low_slow, low_fast):
            figures = results.worst_slacks(timing)
            self.assertEqual(figures["setup_slack_ns"], -0.5)
            self.assertEqual(figures["hold_slack_ns"], -0.1)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(results.ReportError, "fast"):
            results.worst_slacks({"slow": SLOW})

    def test_missing_hold_fails(self):
        with self.assertRaisesRegex(results.ReportError, "hold"):
            results.worst_slacks({"slow": SLOW, "fast": "fast setup_slack_ns 4.6\n"})

    def test_garbled_line_fails(self):
        with self.assertRaises(results.ReportError):
            results.worst_slacks({"slow": SLOW, "fast": FAST.replace("0.0756", "nan?")})
        with self.assertRaises(results.ReportError):
            results.worst_slacks({"slow": SLOW, "fast": FAST + "worst slack -1\n"})

    def test_unconstrained_fails(self):
        with self.assertRaisesRegex(results.ReportError, "no constrained"):
            results.worst_slacks({"slow": SLOW, "fast": FAST.replace("0.0756", "1e+39")})


class Design(unittest.TestCase):
    def test_size(self):
        size = results.design_size(DESIGN)
        self.assertEqual(size["cell_count"], 52)
        self.assertEqual(size["area_um2"], 6394.40)

    def test_missing_area_fails(self):
        with self.assertRaises(results.ReportError):
            results.design_size(DESIGN.replace("design area_um2 6394.40\n", ""))

    def test_supply(self):
        self.assertAlmostEqual(results.supply_current("idd_avg = -1.6e-08\nidd_ua = 1.622195e-02\n"), 0.01622195)
        with self.assertRaises(results.ReportError):
            results.supply_current("doAnalyses: TRAN:  Timestep too small\n")


class Run(unittest.TestCase):
    def write(self, folder, skip=None):
        stage = Path("ihp-sg13g2") / "controller" / "base"
        files = {
            Path("logs") / stage / "5_2_route.log": ROUTE_LOG,
            Path("reports") / stage / "5_route_drc.rpt": "",
            Path("reports") / stage / "6_finish.rpt": FINISH.format(cap="0.25"),
            Path("timing_slow.txt"): SLOW,
            Path("timing_fast.txt"): FAST,
            Path("design.txt"): DESIGN,
        }
        for path, text in files.items():
            if path.name != skip:
                (folder / path).parent.mkdir(parents=True, exist_ok=True)
                (folder / path).write_text(text)

    def test_whole_run(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name))
            figures = results.collect(name)
        self.assertEqual(figures["route_violations"], 0)
        self.assertEqual(figures["hold_slack_ns"], 0.0756)
        self.assertNotIn("idd_ua", figures)

    def test_missing_report_fails(self):
        for skip in ("5_route_drc.rpt", "timing_fast.txt", "6_finish.rpt", "design.txt"):
            with tempfile.TemporaryDirectory() as name:
                self.write(Path(name), skip)
                with self.assertRaisesRegex(results.ReportError, "missing report"):
                    results.collect(name)
                self.assertEqual(results.main([name]), 1)

    def test_missing_supply_log_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name))
            with self.assertRaisesRegex(results.ReportError, "supply.log"):
                results.collect(name, supply=True)


if __name__ == "__main__":
    unittest.main()
