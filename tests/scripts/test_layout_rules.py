# ==============================================================================
# test_layout_rules.py  known answers for the layout rule script
# ==============================================================================
import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "..", "scripts", "layout_rules.py")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def two_lines(layer, width, space, run, first_wider=0.0):
    # Two parallel horizontal lines facing each other over the run
    return [(layer, (0, 0, run, width + first_wider)),
            (layer, (0, width + first_wider + space, run, 2 * width + first_wider + space))]


class LayoutRules(unittest.TestCase):

    def run_script(self, shapes=None, path=None, garbage=None):
        with tempfile.TemporaryDirectory() as folder:
            if path is None:
                path = os.path.join(folder, "test.gds")
                if garbage is not None:
                    with open(path, "wb") as handle:
                        handle.write(garbage)
                else:
                    draw(path, shapes)
            result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        return result.returncode, result.stdout

    def largest(self, output):
        match = re.search(r"tie distance\s+([0-9.]+) um", output)
        self.assertIsNotNone(match, output)
        return float(match.group(1))

    def smallest(self, output, layer):
        match = re.search(layer + r"\s+smallest space beside a wide line\s+([0-9.]+) um, "
                          r"width ([0-9.]+) um, run ([0-9.]+) um", output)
        self.assertIsNotNone(match, output)
        return tuple(float(value) for value in match.groups())

    # --------------------------------------------------------------------------
    # LU.b
    # --------------------------------------------------------------------------
    def test_tie_distance_known(self):
        # Far end of the N+ strip is 10.5 um from the tie edge
        code, output = self.run_script(tie(-1.0, 0, -0.5, 1.0) + nplus(0, 0, 10.0, 1.0))
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(self.largest(output), 10.5, delta=0.03)

    def test_tie_just_inside(self):
        code, output = self.run_script(tie(-1.0, 0, -0.5, 1.0) + nplus(0, 0, 19.4, 1.0))
        self.assertEqual(code, 0, output)
        self.assertLess(self.largest(output), 20.0)

    def test_tie_just_outside(self):
        code, output = self.run_script(tie(-1.0, 0, -0.5, 1.0) + nplus(0, 0, 19.6, 1.0))
        self.assertEqual(code, 1, output)
        self.assertGreater(self.largest(output), 20.0)
        self.assertIn("FAIL", output)

    def test_tie_worst_in_both_orders(self):
        near = nplus(0, 0, 5.0, 1.0)
        far = nplus(0, 3.0, 15.0, 4.0)
        ring = tie(-1.0, 0, -0.5, 4.0)
        for shapes in (ring + near + far, ring + far + near):
            code, output = self.run_script(shapes)
            self.assertEqual(code, 0, output)
            self.assertAlmostEqual(self.largest(output), 15.5, delta=0.03)

    def test_nwell_hides_nplus(self):
        # An N+ area inside a well is an n-well tap, not N+ in the substrate
        shapes = tie(-1.0, 0, -0.5, 1.0) + nplus(30.0, 0, 31.0, 1.0) + [(NWELL, (29.0, -1.0, 32.0, 2.0))]
        shapes += nplus(0, 0, 2.0, 1.0)
        code, output = self.run_script(shapes)
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(self.largest(output), 2.5, delta=0.03)

    def test_no_tie(self):
        code, output = self.run_script(nplus(0, 0, 2.0, 1.0))
        self.assertEqual(code, 1, output)

    # --------------------------------------------------------------------------
    # Wide metal
    # --------------------------------------------------------------------------
    def test_metal1_space_known(self):
        code, output = self.run_script(two_lines(METAL1, 0.5, 0.23, 2.0))
        self.assertEqual(code, 0, output)
        space, width, run = self.smallest(output, "Metal1")
        self.assertAlmostEqual(space, 0.23, delta=0.001)
        self.assertAlmostEqual(width, 0.5, delta=0.002)
        self.assertAlmostEqual(run, 2.0, delta=0.002)

    def test_metal1_just_outside(self):
        code, output = self.run_script(two_lines(METAL1, 0.5, 0.21, 2.0))
        self.assertEqual(code, 1, output)

    def test_metal1_short_run_free(self):
        # A run of 1 um or less is outside the rule
        code, output = self.run_script(two_lines(METAL1, 0.5, 0.21, 0.9))
        self.assertEqual(code, 0, output)

    def test_metal1_narrow_free(self):
        code, output = self.run_script(two_lines(METAL1, 0.28, 0.21, 2.0))
        self.assertEqual(code, 0, output)

    def test_metal1_one_wide_side(self):
        # One wide line beside a narrow one is enough for the rule
        shapes = [(METAL1, (0, 0, 2.0, 0.5)), (METAL1, (0, 0.71, 2.0, 0.91))]
        code, output = self.run_script(shapes)
        self.assertEqual(code, 1, output)

    def test_metal1_ten_micron_tier(self):
        code, output = self.run_script(two_lines(METAL1, 11.0, 0.59, 11.0))
        self.assertEqual(code, 1, output)
        code, output = self.run_script(two_lines(METAL1, 11.0, 0.61, 11.0))
        self.assertEqual(code, 0, output)

    def test_metal2_tier(self):
        code, output = self.run_script(two_lines(METAL2, 0.5, 0.23, 2.0))
        self.assertEqual(code, 1, output)
        code, output = self.run_script(two_lines(METAL2, 0.5, 0.25, 2.0))
        self.assertEqual(code, 0, output)
        self.assertAlmostEqual(self.smallest(output, "Metal2")[0], 0.25, delta=0.001)

    def test_topmetal2_tier(self):
        code, output = self.run_script(two_lines(TOPMETAL2, 6.0, 4.9, 60.0))
        self.assertEqual(code, 1, output)
        code, output = self.run_script(two_lines(TOPMETAL2, 6.0, 5.1, 60.0))
        self.assertEqual(code, 0, output)

    def test_smallest_in_both_orders(self):
        middle = [(METAL1, (0, 0, 3.0, 0.5))]
        below = [(METAL1, (0, -0.8, 3.0, -0.5))]
        above = [(METAL1, (0, 0.8, 3.0, 1.1))]
        for shapes in (middle + below + above, above + below + middle):
            code, output = self.run_script(shapes)
            self.assertEqual(code, 0, output)
            self.assertAlmostEqual(self.smallest(output, "Metal1")[0], 0.3, delta=0.001)

    # --------------------------------------------------------------------------
    # Inputs that must fail
    # --------------------------------------------------------------------------
    def test_missing_file(self):
        code, output = self.run_script(path="/nonexistent/core.gds")
        self.assertEqual(code, 2, output)

    def test_garbled_file(self):
        code, output = self.run_script(garbage=b"GDS? no, this is not a stream file\n" * 40)
        self.assertEqual(code, 2, output)

    def test_empty_cell(self):
        code, output = self.run_script(shapes=[])
        self.assertEqual(code, 2, output)


if __name__ == "__main__":
    unittest.main()
