# ==============================================================================
# test_verilog_to_spice.py  gate netlist converter on small cases
# ==============================================================================
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import verilog_to_spice as converter  # noqa: E402

CELLS = """
.subckt sg13g2_inv_1 Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420.00n l=1.000u
.ends
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n
.ends
"""

LIBERTY = """
library (cells) {
  cell (sg13g2_inv_1) {
    area : 5.4;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell ("sg13g2_dfrbpq_1") {
    pin ("CLK") { clock : true; direction : input; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; }
    pin (RESET_B) { direction : input; }
  }
}
"""

NETLIST = r"""
module top(clk, rst_n, q, qn);
  input clk;
  input rst_n;
  output q;
  output qn;
  wire [1:0] state;
  wire \odd.name ;
  sg13g2_dfrbpq_1 _1_ (.CLK(clk), .D(state[0]), .Q(state[1]), .RESET_B(rst_n));
  sg13g2_inv_1 _2_ (.A(state[1]), .Y(\odd.name ));
  sg13g2_inv_1 _3_ (.A(\odd.name ), .Y(state[0]));
  sg13g2_inv_1 _4_ (.A(1'b0), .Y(qn));
  sg13g2_fill_1 FILLER_0 ();
  sg13g2_tapcell TAP_1 ();
  assign q = state[1];
endmodule
"""


def run(netlist, ports="CLK RST_N Q QN", liberty=False):
    with tempfile.TemporaryDirectory() as folder:
        cells = Path(folder, "cells.spice")
        cells.write_text(CELLS)
        kit = converter.read_cell_pins([cells])
        outputs = None
        if liberty:
            Path(folder, "cells.lib").write_text(LIBERTY)
            outputs = converter.read_outputs([Path(folder, "cells.lib")])
        return converter.convert(netlist, "top", kit, ports.split(), ["VDD", "VSS"], "top", "top.v", outputs)


class Convert(unittest.TestCase):
    def test_known_netlist(self):
        header, lines = run(NETLIST)
        self.assertEqual(lines, [
            "X1_ Q CLK state_0 RST_N VDD VSS sg13g2_dfrbpq_1",
            "X2_ odd_name Q VDD VSS sg13g2_inv_1",
            "X3_ state_0 odd_name VDD VSS sg13g2_inv_1",
            "X4_ QN VSS VDD VSS sg13g2_inv_1",
        ])
        self.assertIn("sg13g2_fill_1 x1", header[-1])
        self.assertIn("sg13g2_tapcell x1", header[-1])

    def test_port_order_follows_argument(self):
        _, lines = run(NETLIST, "QN Q RST_N CLK")
        self.assertEqual(lines[0], "X1_ Q CLK state_0 RST_N VDD VSS sg13g2_dfrbpq_1")

    def test_unconnected_pin_fails(self):
        with self.assertRaisesRegex(converter.NetlistError, "pin A is not connected"):
            run(NETLIST.replace(".A(1'b0), ", ""))

    def test_unknown_cell_fails(self):
        with self.assertRaisesRegex(converter.NetlistError, "no SPICE for sg13g2_nand9_1"):
            run(NETLIST.replace("sg13g2_inv_1 _4_", "sg13g2_nand9_1 _4_"))

    def test_missing_port_fails(self):
        with self.assertRaisesRegex(converter.NetlistError, "ports differ"):
            run(NETLIST, "CLK RST_N Q")

    def test_liberty_directions(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "cells.lib").write_text(LIBERTY)
            outputs = converter.read_outputs([Path(folder, "cells.lib")])
        self.assertEqual(outputs, {"sg13g2_inv_1": {"Y"}, "sg13g2_dfrbpq_1": {"Q"}})

    def test_open_output_gets_own_node(self):
        netlist = NETLIST.replace("endmodule", "  sg13g2_inv_1 clkload0 (.A(clk));\nendmodule")
        header, lines = run(netlist, liberty=True)
        self.assertEqual(lines[-1], "Xclkload0 clkload0_Y_open CLK VDD VSS sg13g2_inv_1")
        self.assertIn("Open outputs: clkload0/Y", header[-1])

    def test_open_output_without_liberty_fails(self):
        netlist = NETLIST.replace("endmodule", "  sg13g2_inv_1 clkload0 (.A(clk));\nendmodule")
        with self.assertRaisesRegex(converter.NetlistError, "pin Y is not connected"):
            run(netlist)

    def test_open_input_fails_with_liberty(self):
        with self.assertRaisesRegex(converter.NetlistError, "pin A is not connected"):
            run(NETLIST.replace(".A(1'b0), ", ""), liberty=True)

    def test_routed_physical_cells(self):
        netlist = NETLIST.replace("endmodule", "  sg13g2_decap_4 DECAP_0 ();\n"
                                  "  sg13g2_antennanp ANTENNA_1 (.A(rst_n));\nendmodule")
        header, lines = run(netlist)
        self.assertIn("XDECAP_0 VDD VSS sg13g2_decap_4", lines)
        self.assertIn("XANTENNA_1 RST_N VDD VSS sg13g2_antennanp", lines)
        self.assertIn("sg13g2_fill_1 x1", header[-1])

    def test_garbled_text_fails(self):
        with self.assertRaises(converter.NetlistError):
            run(NETLIST.replace("endmodule", "endmodule ??"))


if __name__ == "__main__":
    unittest.main()
