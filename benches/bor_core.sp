bor_core falling threshold at a fixed reference
* VDD falls from 3.15 to 2.75 V at 1 mV/us with the DAC at mid-scale and RSTN
* high, so the comparator watches the falling tap. VBG is 1.2 V through 100 kOhm. The
* bias currents come from PMOS mirrors on a bias supply at the corner's {vdd}.

* supplies
Vsupply vdd 0 pwl(0 3.15 50u 3.15 450u 2.75)
Vbias vbias 0 {vdd}

* reference through a real impedance
Vreference reference 0 1.2
Rreference reference vbg 100k
Creference vbg 0 1p

* bias mirrors, 1:1, 2 by 10 um hv PMOS
Icmp_ref cmp_diode 0 100n
XMcmp_diode cmp_diode cmp_diode vbias vbias sg13_hv_pmos w=2u l=10u ng=1
XMcmp_out ib_cmp cmp_diode vbias vbias sg13_hv_pmos w=2u l=10u ng=1
Idac_ref dac_diode 0 38n
XMdac_diode dac_diode dac_diode vbias vbias sg13_hv_pmos w=2u l=10u ng=1
XMdac_out ib_dac dac_diode vbias vbias sg13_hv_pmos w=2u l=10u ng=1

* code 32 and RSTN high through 10 kOhm, HOLD low
Rd0 d0 0 10k
Rd1 d1 0 10k
Rd2 d2 0 10k
Rd3 d3 0 10k
Rd4 d4 0 10k
Rd5 vdd d5 10k
Rrstn vdd rstn 10k
Rhold hold 0 10k

* core
Xcore vdd 0 vbg ib_cmp ib_dac d0 d1 d2 d3 d4 d5 rstn hold below bor_core

* por_logic input as the load
XMload_p load below vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XMload_n load below 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

* Print every 1 us; the configuration's largest step, tmax, bounds every step.
.tran 1u 450u 0 {tmax}
.control
save v(vdd) v(below)
run
meas tran crossing when v(below)=1.4 rise=1 from=50u
meas tran vth find v(vdd) at=crossing
echo "vth_fall_v = $&vth"
.endc
.end
