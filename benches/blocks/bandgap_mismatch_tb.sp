* Bandgap mismatch bench

* step the supply through 3.3, 2.9, 3.1 and 2.7 V
Vsupply vdd 0 PWL(0 0 10u 3.3 100u 3.3 110u 2.9 200u 2.9 210u 3.1 300u 3.1 310u 2.7 400u 2.7)

* device under test
Xdut vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap

* bias loads
Vcmp ib_cmp cmp_load 0
Vdac ib_dac dac_load 0
Vdly ib_dly dly_load 0
Vsns ib_sns sns_load 0
XLCMP cmp_load cmp_load 0 0 sg13_hv_nmos w=1u l=4u
XLDAC dac_load dac_load 0 0 sg13_hv_nmos w=1u l=4u
XLDLY dly_load dly_load 0 0 sg13_hv_nmos w=1u l=4u
XLSNS sns_load sns_load 0 0 sg13_hv_nmos w=1u l=4u
XLVBG 0 vbg 0 0 sg13_hv_nmos w=10u l=2u
XLRDP ready_n ready vdd vdd sg13_hv_pmos w=1u l=0.45u
XLRDN ready_n ready 0 0 sg13_hv_nmos w=0.5u l=0.45u

.control
* measure VBG, currents and the pair offset at each supply
save v(vbg) v(ready) i(Vsupply) i(Vcmp) i(Vdac) i(Vdly) i(Vsns) v(xdut.sense) v(xdut.gate_p) v(xdut.diode_a) v(xdut.node_b)
tran 0.2u 400u
meas tran vbg33 avg v(vbg) from=90u to=100u
meas tran vbg29 avg v(vbg) from=190u to=200u
meas tran vbg31 avg v(vbg) from=290u to=300u
meas tran vbg27 avg v(vbg) from=390u to=400u
meas tran rdy avg v(ready) from=90u to=100u
meas tran sense33 avg v(xdut.sense) from=90u to=100u
meas tran sense27 avg v(xdut.sense) from=390u to=400u
meas tran idd avg i(Vsupply) from=90u to=100u
meas tran idac avg i(Vdac) from=90u to=100u
meas tran icmp avg i(Vcmp) from=90u to=100u
meas tran idly avg i(Vdly) from=90u to=100u
meas tran isns avg i(Vsns) from=90u to=100u
let pairdiff = v(xdut.diode_a)-v(xdut.node_b)
meas tran diffab avg pairdiff from=90u to=100u
let dv_mv = (vbg31-vbg29)*1e3
let idd_ua = -idd*1e6
let idac_na = idac*1e9
let icmp_na = icmp*1e9
let idly_na = idly*1e9
let isns_na = isns*1e9
let offset_mv = diffab*1e3
echo "vbg = $&vbg33"
echo "vbg29 = $&vbg29"
echo "vbg27 = $&vbg27"
echo "dvbg_2v9_3v1_mv = $&dv_mv"
echo "ready = $&rdy"
echo "sense33 = $&sense33"
echo "sense27 = $&sense27"
echo "idd_ua = $&idd_ua"
echo "ib_dac_na = $&idac_na"
echo "ib_cmp_na = $&icmp_na"
echo "ib_dly_na = $&idly_na"
echo "ib_sns_na = $&isns_na"
echo "pair_offset_mv = $&offset_mv"
.endc
.end
