bor_core thresholds against DAC code
* VDD holds at 3.3 V for the idle current, falls to 2.4 V and rises to 3.4 V
* at 0.4 mV/us. RSTN high senses the falling tap, RSTN low the rising tap.
* The comparator lags the ramp, so the static threshold of a tap is the mean
* of its two crossings and the lag is half their difference.

.func bit(c, k) = {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
.param code = 32
.param rstn = 1

* supplies
VDD vdd 0 pwl(0 3.3 300u 3.3 2.55m 2.4 5.05m 3.4)
VSS vss 0 0
VBIAS vbias 0 3.3

* bandgap stand-in
VREF reference 0 1.2
RREF reference vbg 100k
CREF vbg 0 1p
ICMP vbias ib_cmp 100n
IDAC vbias ib_dac 38n

* code inputs
* Tie each D pin through 10 kOhm to the rail that its bit selects.
RH0 vdd d0 {1e4 + (1 - bit(code, 0)) * 1e12}
RL0 d0 vss {1e4 + bit(code, 0) * 1e12}
RH1 vdd d1 {1e4 + (1 - bit(code, 1)) * 1e12}
RL1 d1 vss {1e4 + bit(code, 1) * 1e12}
RH2 vdd d2 {1e4 + (1 - bit(code, 2)) * 1e12}
RL2 d2 vss {1e4 + bit(code, 2) * 1e12}
RH3 vdd d3 {1e4 + (1 - bit(code, 3)) * 1e12}
RL3 d3 vss {1e4 + bit(code, 3) * 1e12}
RH4 vdd d4 {1e4 + (1 - bit(code, 4)) * 1e12}
RL4 d4 vss {1e4 + bit(code, 4) * 1e12}
RH5 vdd d5 {1e4 + (1 - bit(code, 5)) * 1e12}
RL5 d5 vss {1e4 + bit(code, 5) * 1e12}

* tap control
RHR vdd rstn {1e4 + (1 - rstn) * 1e12}
RLR rstn vss {1e4 + rstn * 1e12}
RLH hold vss 10k

* core
XCORE vdd vss vbg ib_cmp ib_dac d0 d1 d2 d3 d4 d5 rstn hold below bor_core

* por_logic input stand-in
XLP loadout below vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XLN loadout below vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

.control
set noaskquit
* sweep tap and code
foreach r 1 0
  alterparam rstn = $r
  foreach c 0 32 63
    alterparam code = $c
    reset
    echo bor_core_tb: code $c with RSTN at $r
    tran 0.5u 5.05m
    meas tran idle avg i(VDD) from=200u to=300u
    meas tran t_down when v(below)=1.5 rise=1 from=300u
    meas tran t_up when v(below)=1.5 fall=1 from=2.55m
    meas tran v_down find v(vdd) at=t_down
    meas tran v_up find v(vdd) at=t_up
    let centre = (v_down + v_up) / 2
    let lag_mv = 1000 * (v_up - v_down) / 2
    let idd_ua = -1e6 * idle
    if $r = 1
      set fall_$c = "$&v_down"
      set static_fall_$c = "$&centre"
      echo vth_fall_$c = $&v_down
      echo lag_fall_mv_$c = $&lag_mv
      echo idd_fall_ua_$c = $&idd_ua
      set idd_$c = "$&idd_ua"
    else
      set rise_$c = "$&v_up"
      set static_rise_$c = "$&centre"
      echo vth_rise_$c = $&v_up
      echo lag_rise_mv_$c = $&lag_mv
      echo idd_rise_ua_$c = $&idd_ua
    end
    destroy all
  end
end

* derive code and tap figures
let lsb_mv = 1000 * ($static_fall_0 - $static_fall_63) / 63
let hyst_mv = 1000 * ($rise_32 - $fall_32)
let hyst_static_mv = 1000 * ($static_rise_32 - $static_fall_32)
let span_down_pct = 100 * ($static_fall_63 - $static_fall_32) / 2.90
let span_up_pct = 100 * ($static_fall_0 - $static_fall_32) / 2.90
echo lsb_mv = $&lsb_mv
echo hyst_mv = $&hyst_mv
echo hyst_static_mv = $&hyst_static_mv
echo vth_static_fall_32 = $static_fall_32
echo span_down_pct = $&span_down_pct
echo span_up_pct = $&span_up_pct
echo idd_ua = $idd_32
.endc
.end
