* Bandgap reference
.subckt bandgap VDD VSS VBG READY IB_CMP IB_DAC IB_DLY IB_SNS

* core mirror
* 1:4 so that the 1x side runs at 4 times the current density
* 1u/20u units, gm/Id near 3 in strong inversion
XM3a gate_n gate_p VDD VDD sg13_hv_pmos w=1u l=20u
XM3b gate_n gate_p VDD VDD sg13_hv_pmos w=1u l=20u
XM3c gate_n gate_p VDD VDD sg13_hv_pmos w=1u l=20u
XM3d gate_n gate_p VDD VDD sg13_hv_pmos w=1u l=20u
* 80 um2 at the same density, since XM4 and XM5 set VBG one to one
XM4 gate_p gate_p VDD VDD sg13_hv_pmos w=2u l=40u

* common-gate pair
* The diode sits on the 1x side so that the loop gain through the pair stays below one at the operating point.
* weak inversion, 320 um2 units for 0.4 mV sigma
XM1a gate_n gate_n diode_a VSS sg13_hv_nmos w=40u l=8u
XM1b gate_n gate_n diode_a VSS sg13_hv_nmos w=40u l=8u
XM1c gate_n gate_n diode_a VSS sg13_hv_nmos w=40u l=8u
XM1d gate_n gate_n diode_a VSS sg13_hv_nmos w=40u l=8u
XM2 gate_p gate_n node_b VSS sg13_hv_nmos w=40u l=8u

* 1:8 array
* The kit draws 10% emitter area mismatch per instance whatever Nx, so 10 and 80 separate units average it out.
XQA1 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQA2 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQA3 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQA4 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQA5 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQA6 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQA7 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQA8 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQA9 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQA10 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQB1 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB2 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB3 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB4 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB5 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB6 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB7 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB8 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB9 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB10 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB11 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB12 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB13 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB14 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB15 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB16 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB17 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB18 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB19 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB20 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB21 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB22 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB23 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB24 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB25 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB26 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB27 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB28 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB29 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB30 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB31 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB32 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB33 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB34 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB35 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB36 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB37 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB38 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB39 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB40 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB41 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB42 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB43 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB44 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB45 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB46 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB47 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB48 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB49 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB50 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB51 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB52 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB53 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB54 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB55 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB56 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB57 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB58 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB59 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB60 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB61 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB62 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB63 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB64 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB65 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB66 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB67 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB68 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB69 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB70 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB71 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB72 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB73 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB74 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB75 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB76 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB77 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB78 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB79 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQB80 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0

* PTAT and CTAT resistors
* 90 mV (UT ln 32) over 870 kOhm gives about 100 nA PTAT, 1u wide for matching
XR1 node_b diode_b VSS rhigh w=1u l=612u
* VBE over 4.5 and 1.1 MOhm gives the CTAT share in the ratio of the mirror
XR2A diode_a VSS VSS rhigh w=1u l=793u
XR2B node_b VSS VSS rhigh w=1u l=3172u

* output branch
* 4.9 MOhm sets VBG at 1.2 V
XM5 VBG gate_p VDD VDD sg13_hv_pmos w=2u l=40u
XR3 VBG VSS VSS rhigh w=1u l=3490u

* bias outputs
* Each output is a ratio of XM4's current, so IB_DAC is VBG over the output resistor.
* long XM9 for about 0.7% sigma on the DAC pedestal
XM7 IB_CMP gate_p VDD VDD sg13_hv_pmos w=0.5u l=26u
XM8 IB_SNS gate_p VDD VDD sg13_hv_pmos w=1u l=24u
XM9 IB_DAC gate_p VDD VDD sg13_hv_pmos w=0.5u l=68u

* delay current
* source follower copies VBE onto an 11 MOhm resistor
XM6 delay_p gate_n delay_s VSS sg13_hv_nmos w=4u l=4u
XR4 delay_s VSS VSS rhigh w=0.5u l=3710u
* 67 um2 each for about 1.2% sigma between them (ss_cold), near the W/L that XM14, XM23 and XM26 copy
XM10 delay_p delay_p VDD VDD sg13_hv_pmos w=4.2u l=16u
XM11 IB_DLY delay_p VDD VDD sg13_hv_pmos w=4.2u l=16u

* start-up current
* A long PMOS with a grounded gate gives about 0.5 uA at tt (the macro's supply current rose 0.61 uA
* with it and its copies), at any VDD, so the core starts on every ramp.
* It runs at all times, so that a core stopped by a deep supply dip restarts whatever READY says.
* Not longer: the quasi-static model shares a gate's channel charge with the drain, and a
* 0.3 by 800 um device pulled its drain 0.5 V below VSS on a 10 us ramp.
XMS1 start_n VSS VDD VDD sg13_hv_pmos w=0.3u l=60u
XMS3 start_n start_n VSS VSS sg13_hv_nmos w=2u l=4u

* sense pull-up
* An eighth of the start-up current, turned at a PMOS diode, pulls the sense node up.
XMS4 start_p start_n VSS VSS sg13_hv_nmos w=0.5u l=8u
XMS5 start_p start_p VDD VDD sg13_hv_pmos w=1u l=4u
XMS6 sense start_p VDD VDD sg13_hv_pmos w=1u l=4u

* core detector
* Four spare units copy the 1x current and pull the sense node down once the core runs.
XQ10A sense diode_a VSS VSS npn13G2 Nx=1 selft=0
XQ10B sense diode_a VSS VSS npn13G2 Nx=1 selft=0
XQ10C sense diode_a VSS VSS npn13G2 Nx=1 selft=0
XQ10D sense diode_a VSS VSS npn13G2 Nx=1 selft=0

* start-up kick
* While the sense node is high, a weak NMOS pulls the PMOS gates down. Its length limits the kick
* to a few microamps, and it ends once the four spare units sink more than the pull-up, an eighth
* of the start-up current.
* READY drives nothing here: a kick limited through a node fed from a start-up current that READY
* cut off stopped ngspice as READY rose.
XMS2 gate_p sense VSS VSS sg13_hv_nmos w=0.5u l=20u

* ready delay
* A 5 nA copy of the delay current charges the delay node, so READY rises some us after the sense node falls.
XM14 ready_supply delay_p VDD VDD sg13_hv_pmos w=0.5u l=20u
* The charge passes a PMOS diode and a PMOS gated by VBG, so it flows only above VBG + 2 Vtp less
* their weak-inversion margin, 2.1 to 2.5 V, where the core has its headroom.
* Each PMOS sits in its own well to avoid body effect.
XM21 ready_level ready_level ready_supply ready_supply sg13_hv_pmos w=4u l=1u
XM22 ready_headroom VBG ready_level ready_level sg13_hv_pmos w=4u l=1u
XM28 ready_gate headroom_n ready_headroom VDD sg13_hv_pmos w=0.5u l=2u
XM15 ready_delay sense ready_gate VDD sg13_hv_pmos w=0.5u l=2u
XM16 ready_delay sense VSS VSS sg13_hv_nmos w=0.5u l=2u
XC3 ready_delay VSS cap_cmim w=5u l=5u
* Half the charge current is taken back out, so a subthreshold trickle through the headroom devices
* never charges the node on a slow ramp.
XM23 ready_sink delay_p VDD VDD sg13_hv_pmos w=0.5u l=40u
XM24 ready_sink ready_sink VSS VSS sg13_hv_nmos w=0.5u l=10u
XM25 ready_delay ready_sink VSS VSS sg13_hv_nmos w=0.5u l=10u

* headroom detector
* A PMOS copy pulls the flag up, and an NMOS from the PMOS gates to a spare unit pulls it down once the
* PMOS gates stand a VBE and a Vtn above VSS, which needs VDD of 1.9 to 2.5 V. The flag stays high while
* a starved core drags the PMOS gates down, where the VBG-gated path alone would pass.
XM26 headroom_n delay_p VDD VDD sg13_hv_pmos w=0.5u l=40u
XM27 headroom_n gate_p headroom_e VSS sg13_hv_nmos w=2u l=1u
XQ11 headroom_e headroom_e VSS VSS npn13G2 Nx=1 selft=0

* ready buffer
* long devices to limit the crossover current on the slow edge
XM17 ready_n ready_delay VDD VDD sg13_hv_pmos w=0.5u l=4u
XM18 ready_n ready_delay VSS VSS sg13_hv_nmos w=0.5u l=4u
* READY's driver is weak and loaded with 0.4 pF, so READY rises over 0.13 to 0.24 us (10 to 90%,
* startup bench, 10 us ramp, ff_cold to ss_cold). A minimum driver into 30 fF carried Newton's first
* iterate to 100 V on READY when the buffer flipped inside a 0.12 us step, and the kit's MOS model
* returned NaN there (design notes, Solver setting).
XM19 READY ready_n VDD VDD sg13_hv_pmos w=0.5u l=4u
* long NMOS for the same bound on READY's fall
XM20 READY ready_n VSS VSS sg13_hv_nmos w=0.5u l=2u
XC4 READY VSS cap_cmim w=16u l=16u
* 100 fF on ready_n, which ran to -15 V in the same iterate
XC5 ready_n VSS cap_cmim w=8u l=8u
* weak feedback for hysteresis
* READY holds ready_n where it is, so the slowly charged delay node must overcome a 0.5 by 20 um
* device before the buffer flips, and it flips once with no dwell near its threshold.
XM29 ready_n READY VDD VDD sg13_hv_pmos w=0.5u l=20u
XM30 ready_n READY VSS VSS sg13_hv_nmos w=0.5u l=20u

* wire loads
XCW1 gate_p VSS cparasitic c=10f
XCW2 gate_n VSS cparasitic c=10f
XCW3 diode_a VSS cparasitic c=5f
XCW4 node_b VSS cparasitic c=5f
XCW5 VBG VSS cparasitic c=10f
XCW6 sense VSS cparasitic c=5f
XCW7 delay_s VSS cparasitic c=5f
.ends bandgap
