#!/usr/bin/env python3
"""Bandgap loop gain"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from bandgap_loop_check import main as check  # noqa: E402
from spillway import spice  # noqa: E402
from spillway.measure import MeasureError  # noqa: E402

# The loop is broken at the drain of XM2, the core's PTAT side, where a series probe and a shunt
# probe see the real loading on both sides. The bench moves that drain to a node of its own in
# its copy of the netlist, so the block itself holds no probe.
DRAIN = "XM2 gate_p gate_n node_b VSS"
BROKEN = "XM2 loop_drive gate_n node_b VSS"

BENCH = """
* supply at the corner, through the source impedance of the other benches
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.1

* reference with its next-stage loads and wire loads
Xreference vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u
XMdac_bias ib_dac ib_dac 0 0 sg13_hv_nmos w=1.5u l=48u
XMdelay_bias ib_dly ib_dly 0 0 sg13_hv_nmos w=2u l=8u
XMsense_bias ib_sns ib_sns 0 0 sg13_hv_nmos w=1u l=4u
XMcomparator_input 0 vbg comparator_tail 0 sg13_hv_nmos w=20u l=5u
XCcomparator_tail comparator_tail 0 cparasitic c=20f
XCvbg vbg 0 cparasitic c=50f
XCib_cmp ib_cmp 0 cparasitic c=20f
XCib_dac ib_dac 0 cparasitic c=20f
XCib_dly ib_dly 0 cparasitic c=20f
XCib_sns ib_sns 0 cparasitic c=30f
Cready ready 0 20f

* loop probes, Tian's double injection: a series voltage and a shunt current
Vloop xreference.loop_drive xreference.gate_p dc 0
Iloop 0 xreference.loop_drive dc 0
"""

# Start the core from a ramp and let it settle before the operating point is taken
CONTROL = """
save all
tran 0.5u 300u 0 {largest_step} uic
op
alter @vloop[acmag] = 1
alter @iloop[acmag] = 0
ac dec 40 1 1g
let drive_v = v(xreference.loop_drive)
let drive_i = i(vloop)
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1 1g
let drive_v2 = v(xreference.loop_drive)
let drive_i2 = i(vloop)
let loop = -1/(1-1/(2*(ac1.drive_i*drive_v2-ac1.drive_v*drive_i2)+ac1.drive_v+drive_i2))
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
set wr_vecnames
set wr_singlescale
wrdata loop.txt loop_db loop_deg
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    print(f"bandgap_loop: corner {os.environ.get('SIGNOFF_CORNER')}", file=sys.stderr)

    # Break the loop in the bench's own copy of the netlist
    if netlist.count(DRAIN) != 1:
        raise MeasureError(f"the netlist holds {netlist.count(DRAIN)} copies of '{DRAIN}', not one")
    netlist = netlist.replace(DRAIN, BROKEN)
    control = CONTROL.replace("{largest_step}", spice.largest_step(header))
    deck = f"bandgap loop gain\n{header}\n{netlist}\n{BENCH}\n.control\n{control}\n.endc\n.end\n"
    spice.run(deck, folder, "loop")
    return check()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, KeyError) as error:
        print(f"bandgap_loop: {error}", file=sys.stderr)
        sys.exit(1)
