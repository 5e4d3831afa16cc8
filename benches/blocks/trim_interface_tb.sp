trim_interface logic table
* Each case starts from all inputs low, steps to its input vector at 2 us with
* 5 ns edges through 10 kOhm and checks every output at 11.9 us against the
* expected level (within 10% of its rail). The table runs at VDDD of 1.08 V and
* 1.32 V, then with VDDD at 0 V for the TRIM-low cases.

.func bit(c, k) = {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
.param vddd_level = 1.2
.param trim = 0
.param fuse = 0
.param code = 0
.param hold = 0
.param below = 0

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd_level}
VSS vss 0 0

* VDD-domain inputs
VTRIM trim_source 0 pwl(0 0 2u 0 2.005u {trim * vdd})
RTRIM trim_source trim 10k
VBELOW below_source 0 pwl(0 0 2u 0 2.005u {below * vdd})
RBELOW below_source below 10k
VF0 fuse0_source 0 pwl(0 0 2u 0 2.005u {bit(fuse, 0) * vdd})
VF1 fuse1_source 0 pwl(0 0 2u 0 2.005u {bit(fuse, 1) * vdd})
VF2 fuse2_source 0 pwl(0 0 2u 0 2.005u {bit(fuse, 2) * vdd})
VF3 fuse3_source 0 pwl(0 0 2u 0 2.005u {bit(fuse, 3) * vdd})
VF4 fuse4_source 0 pwl(0 0 2u 0 2.005u {bit(fuse, 4) * vdd})
VF5 fuse5_source 0 pwl(0 0 2u 0 2.005u {bit(fuse, 5) * vdd})
RF0 fuse0_source fuse0 10k
RF1 fuse1_source fuse1 10k
RF2 fuse2_source fuse2 10k
RF3 fuse3_source fuse3 10k
RF4 fuse4_source fuse4 10k
RF5 fuse5_source fuse5 10k

* VDDD-domain inputs
VC0 code0_source 0 pwl(0 0 2u 0 2.005u {bit(code, 0) * vddd_level})
VC1 code1_source 0 pwl(0 0 2u 0 2.005u {bit(code, 1) * vddd_level})
VC2 code2_source 0 pwl(0 0 2u 0 2.005u {bit(code, 2) * vddd_level})
VC3 code3_source 0 pwl(0 0 2u 0 2.005u {bit(code, 3) * vddd_level})
VC4 code4_source 0 pwl(0 0 2u 0 2.005u {bit(code, 4) * vddd_level})
VC5 code5_source 0 pwl(0 0 2u 0 2.005u {bit(code, 5) * vddd_level})
VHOLD hold_source 0 pwl(0 0 2u 0 2.005u {hold * vddd_level})
RC0 code0_source code0 10k
RC1 code1_source code1 10k
RC2 code2_source code2 10k
RC3 code3_source code3 10k
RC4 code4_source code4 10k
RC5 code5_source code5 10k
RHOLD hold_source hold_l 10k

* interface
XTI vdd vss vddd trim fuse0 fuse1 fuse2 fuse3 fuse4 fuse5
+ code0 code1 code2 code3 code4 code5 hold_l below
+ d0 d1 d2 d3 d4 d5 hold below_l trim_l trim_interface

* loads: DAC bit inverters, tap select gate, trim logic inputs
XLP0 load0 d0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XLN0 load0 d0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XLP1 load1 d1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XLN1 load1 d1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XLP2 load2 d2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XLN2 load2 d2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XLP3 load3 d3 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XLN3 load3 d3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XLP4 load4 d4 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XLN4 load4 d4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XLP5 load5 d5 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XLN5 load5 d5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XLPH loadh hold vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XLNH loadh hold vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XLPB loadb below_l vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XLNB loadb below_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XLPT loadt trim_l vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
XLNT loadt trim_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XCW0 d0 vss cparasitic c=20f
XCW1 d1 vss cparasitic c=20f
XCW2 d2 vss cparasitic c=20f
XCW3 d3 vss cparasitic c=20f
XCW4 d4 vss cparasitic c=20f
XCW5 d5 vss cparasitic c=20f

.control
set noaskquit

* case table
* TRIM low: FUSE alone, CODE all ones and HOLD_L high must be ignored.
* TRIM high: CODE alone, FUSE all ones must be ignored, then HOLD_L.
compose trims values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1
compose fuses values 0 1 2 4 8 16 32 63 63 63 63 63 63 63 63
compose codes values 63 63 63 63 63 63 63 0 1 2 4 8 16 32 0
compose holds values 1 1 1 1 1 1 1 0 0 0 0 0 0 0 1
compose belows values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose levels values 1.08 1.32 0
set failures = 0
set cases_run = 0
set idd_worst = 0
set iddd_worst = 0

* run each supply level
foreach j 0 1 2
  let level = levels[$j]
  alterparam vddd_level = $&level
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    * With VDDD at 0 V only the TRIM-low cases have a defined answer.
    if $j = 2
      if $i > 6
        continue
      end
    end
    let trim_case = trims[$i]
    let fuse_case = fuses[$i]
    let code_case = codes[$i]
    let hold_case = holds[$i]
    let below_case = belows[$i]
    alterparam trim = $&trim_case
    alterparam fuse = $&fuse_case
    alterparam code = $&code_case
    alterparam hold = $&hold_case
    alterparam below = $&below_case
    reset
    tran 5n 12u

    * form expected levels
    let rail = v(vdd)[0]
    let low_rail = v(vddd)[0]
    let selected = trim_case * code_case + (1 - trim_case) * fuse_case
    let wrong = 0
    foreach k 0 1 2 3 4 5
      let expected = floor(selected / 2 ^ $k) - 2 * floor(selected / 2 ^ ($k + 1))
      if $k = 5
        let expected = 1 - expected
      end
      let got = v(d$k)[length(time) - 1] / rail
      if abs(got - expected) > 0.1
        let wrong = wrong + 1
        echo trim_interface_tb: D$k wrong in case $i at VDDD $&level V
      end
    end

    * check HOLD, BELOW_L and TRIM_L
    let got = v(hold)[length(time) - 1] / rail
    if abs(got - trim_case * hold_case * (low_rail > 0.5)) > 0.1
      let wrong = wrong + 1
      echo trim_interface_tb: HOLD wrong in case $i at VDDD $&level V
    end
    if low_rail > 0.5
      let got = v(below_l)[length(time) - 1] / low_rail
      if abs(got - below_case) > 0.1
        let wrong = wrong + 1
        echo trim_interface_tb: BELOW_L wrong in case $i at VDDD $&level V
      end
      let got = v(trim_l)[length(time) - 1] / low_rail
      if abs(got - trim_case) > 0.1
        let wrong = wrong + 1
        echo trim_interface_tb: TRIM_L wrong in case $i at VDDD $&level V
      end
    else
      if abs(v(below_l)[length(time) - 1]) > 0.1
        let wrong = wrong + 1
        echo trim_interface_tb: BELOW_L wrong in case $i at VDDD 0 V
      end
      if abs(v(trim_l)[length(time) - 1]) > 0.1
        let wrong = wrong + 1
        echo trim_interface_tb: TRIM_L wrong in case $i at VDDD 0 V
      end
    end

    * take static currents over the last 2 us
    meas tran idd avg i(VDD) from=9.9u to=11.9u
    meas tran iddd avg i(VDDD) from=9.9u to=11.9u
    let idd_na = abs(idd) * 1e9
    let iddd_na = abs(iddd) * 1e9
    let total = $failures + wrong
    set failures = "$&total"
    let total = $cases_run + 1
    set cases_run = "$&total"
    if idd_na > $idd_worst
      set idd_worst = "$&idd_na"
    end
    if iddd_na > $iddd_worst
      set iddd_worst = "$&iddd_na"
    end
    echo trim_interface_tb: case $i at VDDD $&level V gives $&wrong wrong outputs with VDD $&idd_na nA and VDDD $&iddd_na nA
    destroy all
  end
end

* count each case that did not run as nine wrong outputs
let total = $failures + 9 * (37 - $cases_run)
echo cases_run = $cases_run
echo failures = $&total
echo idd_static_na = $idd_worst
echo iddd_static_na = $iddd_worst
.endc
.end
