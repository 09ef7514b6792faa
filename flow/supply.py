#!/usr/bin/env python3
# ==============================================================================
# supply.py  routed controller's supply current at 20 kHz
# ==============================================================================
"""Transient of the routed controller at the typical corner, RUN mode."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"

DECK = """\
* routed controller, supply current at 20 kHz in RUN
.lib {models}/cornerMOSlv.lib mos_tt
.include {netlist}
.include {benches}/chop_clock.spice
.include {benches}/logic_edge.spice
.temp 27
.options method=gear reltol=1e-4
.param vdd  = 1.2
.param tper = 50u

* Supply, clock, reset and test request as in the whole-circuit benches. The
* clock and reset edges carry a breakpoint every 1 ns, because a step rejected
* across a cell's transition stops the run with a time step too small.
Vdd    vdd     0     {{vdd}}
Xclk   clk_s   chop_clock vdd={{vdd}} tper={{tper}} duty=0.5
Rclk   clk_s   clk   1k
Xrst   rst_s   0     logic_edge vdd={{vdd}} t=5u
Rrst   rst_s   rst_n 1k
Rtest  test    0     1k

* Loads of the SDC
Cchop  chop_en  0    20f
Cstep  step_on  0    20f
Croff  read_off 0    2p
Cron   read_on  0    2p

xctrl clk rst_n test chop_en step_on read_off read_on vdd 0 controller

.control
set num_threads=1
pre_osdi {osdi}/psp103.osdi
pre_osdi {osdi}/psp103_nqs.osdi
save i(vdd) v(chop_en)
tran 10n 260u 0 100n

* four whole chop periods after reset
meas tran idd_avg avg i(vdd) from=60u to=260u
meas tran chop_min min v(chop_en) from=60u to=260u
let idd_ua = -idd_avg*1e6
print idd_ua chop_min
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the flow's output folder, holding controller.spice")
    args = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        print("supply.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder = Path(args.folder).resolve()
    netlist = folder / "controller.spice"
    if not netlist.is_file() or not (kit / "models" / "cornerMOSlv.lib").is_file():
        print(f"supply.py: missing {netlist} or the kit's models under {kit}", file=sys.stderr)
        return 1

    deck = folder / "supply.sp"
    deck.write_text(DECK.format(models=kit / "models", osdi=kit / "osdi", netlist=netlist, benches=BENCHES))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "supply.log").write_text(log)

    found = dict(re.findall(r"^(idd_ua|chop_min)\s*=\s*(\S+)", log, re.M))
    if run.returncode != 0 or re.search(r"(?im)^\s*error", log) or len(found) != 2:
        print(f"supply.py: the transient failed (see {folder / 'supply.log'})", file=sys.stderr)
        return 1
    # chop_en stays high in RUN: a low reading means the controller never left reset
    if float(found["chop_min"]) < 1.0:
        print(f"supply.py: chop_en fell to {found['chop_min']} V in RUN", file=sys.stderr)
        return 1
    print(f"supply.py: {float(found['idd_ua']):.4f} uA at 20 kHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
