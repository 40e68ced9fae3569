qed signs at 600 MHz, phase 1 early and late by 1.5 and 5 ps

.include ../spice/qed.sp

.param tper={1/600e6} tclk={8*tper} perr=5p pon=1
.param tstart=1.3n tc0=10n wait=3 reads=16
.csparam vdd_c={vdd}
.csparam tper_c={tper}
.csparam tclk_c={tclk}
.csparam tstart_c={tstart}
.csparam tc0_c={tc0}
.csparam wait_c={wait}
.csparam reads_c={reads}

* bench driver: two inverters
.subckt drive VDD VSS in out
XP1 mid in VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 mid in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 out mid VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN2 out mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends drive

VDD VDD 0 {vdd}
VSS VSS 0 0

* phases 90, 180, 270, 0 after run, as the line delivers them; phase 1 carries the error
Vp90 p90_s 0 pulse(0 {pon*vdd} {tstart+perr} 30p 30p {tper/2-30p} {tper})
Vp180 p180_s 0 pulse(0 {pon*vdd} {tstart+tper/4} 30p 30p {tper/2-30p} {tper})
Vp270 p270_s 0 pulse(0 {pon*vdd} {tstart+tper/2} 30p 30p {tper/2-30p} {tper})
Vp0 p0_s 0 pulse(0 {pon*vdd} {tstart+3*tper/4} 30p 30p {tper/2-30p} {tper})
Rp90 p90_s p90_r 50
Rp180 p180_s p180_r 50
Rp270 p270_s p270_r 50
Rp0 p0_s p0_r 50
Xd90 VDD VSS p90_r p90 drive
Xd180 VDD VSS p180_r p180 drive
Xd270 VDD VSS p270_r p270 drive
Xd0 VDD VSS p0_r p0 drive
XCw90 p90 VSS cparasitic C=10f
XCw180 p180 VSS cparasitic C=10f
XCw270 p270 VSS cparasitic C=10f
XCw0 p0 VSS cparasitic C=10f

Vrun run_s 0 pwl(0 0 1n 0 1.05n {vdd})
Rrun run_s run_r 50
Xdrun VDD VSS run_r run drive

* toggles and gates into their averages, preset near the settled level
Xgates VDD VSS p0 p90 p180 p270 run g0 g1 g2 g3 qed_gates
Xa0 VSS g0 avg0 qed_avg
Xa1 VSS g1 avg1 qed_avg
Xa2 VSS g2 avg2 qed_avg
Xa3 VSS g3 avg3 qed_avg
.ic v(avg0)={0.75*vdd} v(avg1)={0.75*vdd} v(avg2)={0.75*vdd} v(avg3)={0.75*vdd}

* comparator half on the gates' mean levels
* The decide runs start from the operating point, so each average starts settled, which stands
* for the 5 tau wait. Their ripple (about 1 mV pp at 600 MHz) reaches the hold caps through the mux
* and switch resistance attenuated about tenfold, so DC levels leave it out.
Vg0 gd0 0 {0.75*vdd}
Vg1 gd1 0 {0.75*vdd}
Vg2 gd2 0 {0.75*vdd}
Vg3 gd3 0 {0.75*vdd}
Xdecide VDD VSS gd0 gd1 gd2 gd3 sel0 sel1 chop cal ot0 ot1 ot2 ot3 ot4 ot5 clk qsign qed_decide
XCq qsign VSS cparasitic C=5f

* comparator clock (clk8 inverted): decides on its rising edge, controls change on its falling edge
Vclk clk_s 0 pulse(0 {vdd} {tc0-50p} 50p 50p {tclk/2-50p} {tclk})
Rclk clk_s clk_r 50
Xdclk VDD VSS clk_r clk drive

* controls: sel 1 chop 0, sel 1 chop 1, sel 2 chop 0, sel 2 chop 1, each for wait + reads decisions,
* changed 0.5 ns after the falling edge that reads the last decision of a slot
.param slot={(wait+reads)*tclk} tch={tc0+tclk/2-tclk+0.5n}
Vsel0 sel0_s 0 pwl(0 {vdd} {tch+2*slot} {vdd} {tch+2*slot+50p} 0)
Vsel1 sel1_s 0 pwl(0 0 {tch+2*slot} 0 {tch+2*slot+50p} {vdd})
Vchop chop_s 0 pwl(0 0 {tch+slot} 0 {tch+slot+50p} {vdd} {tch+2*slot} {vdd} {tch+2*slot+50p} 0
+ {tch+3*slot} 0 {tch+3*slot+50p} {vdd})
Vcal cal_s 0 0
Rsel0 sel0_s sel0_r 50
Rsel1 sel1_s sel1_r 50
Rchop chop_s chop_r 50
Rcal cal_s cal_r 50
Xdsel0 VDD VSS sel0_r sel0 drive
Xdsel1 VDD VSS sel1_r sel1 drive
Xdchop VDD VSS chop_r chop drive
Xdcal VDD VSS cal_r cal drive

* offset trim code
Vt0 ot0_s 0 0
Vt1 ot1_s 0 0
Vt2 ot2_s 0 0
Vt3 ot3_s 0 0
Vt4 ot4_s 0 0
Vt5 ot5_s 0 {vdd}
Rt0 ot0_s ot0 1k
Rt1 ot1_s ot1 1k
Rt2 ot2_s ot2 1k
Rt3 ot3_s ot3 1k
Rt4 ot4_s ot4 1k
Rt5 ot5_s ot5 1k

.option method=trap reltol=1e-5

.control
let half = vdd_c / 2
let total = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0

foreach err 5e-12 -5e-12 1.5e-12 -1.5e-12
  alterparam perr = $err
  alterparam pon = 1
  reset

  * gates run: mean level of each gate over 8 of its 2T cycles
  let gate_to = tstart_c + 20 * tper_c
  let gate_from = tstart_c + 4 * tper_c
  tran 5p $&gate_to 0 10p
  meas tran mean0 avg v(g0) from=$&gate_from to=$&gate_to
  meas tran mean1 avg v(g1) from=$&gate_from to=$&gate_to
  meas tran mean2 avg v(g2) from=$&gate_from to=$&gate_to
  meas tran mean3 avg v(g3) from=$&gate_from to=$&gate_to
  let level0 = mean0
  let level1 = mean1
  let level2 = mean2
  let level3 = mean3
  let s0 = tper_c * (1 - mean0 / vdd_c) * 1e12
  let s1 = tper_c * (1 - mean1 / vdd_c) * 1e12
  let s2 = tper_c * (1 - mean2 / vdd_c) * 1e12
  let s3 = tper_c * (1 - mean3 / vdd_c) * 1e12
  echo "phase 1 error $err s: spacings from the gate means $&s0 $&s1 $&s2 $&s3 ps"
  destroy all

  * stop the phases for the comparator runs, set the averages
  alterparam pon = 0
  reset
  alter vg0 dc = $&level0
  alter vg1 dc = $&level1
  alter vg2 dc = $&level2
  alter vg3 dc = $&level3

  * offset calibration: binary search, 16 decisions a bit
  alter vcal dc = $&vdd_c
  let code = 0
  let bit = 32
  while bit >= 1
    let trial = code + bit
    let rest = trial
    let k = 0
    while k < 6
      let level = (rest - 2 * floor(rest / 2)) * vdd_c
      alter vt$&k dc = $&level
      let rest = floor(rest / 2)
      let k = k + 1
    end
    let stop = tc0_c + 19 * tclk_c
    let t_from = tc0_c + 2 * tclk_c + 2n
    let t_to = tc0_c + 18 * tclk_c + 2n
    tran 100p $&stop
    meas tran qavg avg v(xdecide.q) from=$&t_from to=$&t_to
    if qavg > half
      let code = trial
    end
    destroy all
    let bit = floor(bit / 2)
  end
  let rest = code
  let k = 0
  while k < 6
    let level = (rest - 2 * floor(rest / 2)) * vdd_c
    alter vt$&k dc = $&level
    let rest = floor(rest / 2)
    let k = k + 1
  end
  alter vcal dc = 0

  * decisions, each read at the falling clock edge that follows it
  let slots = 4
  let per_slot = wait_c + reads_c
  let stop = tc0_c + (slots * per_slot + 1) * tclk_c
  tran 100p $&stop
  let late = 0
  if $err > 0
    let late = 1
  end
  let wrong = 0
  let j = 0
  while j < slots
    let want = late
    if j >= 2
      let want = 1 - late
    end
    let n = j * per_slot + wait_c
    while n < (j + 1) * per_slot
      let t_read = tc0_c + tclk_c / 2 + n * tclk_c
      meas tran qs find v(qsign) at=$&t_read
      if want > 0.5
        if qs < 0.8 * vdd_c
          let wrong = wrong + 1
        end
      else
        if qs > 0.2 * vdd_c
          let wrong = wrong + 1
        end
      end
      let n = n + 1
    end
    let j = j + 1
  end
  echo "phase 1 error $err s: trim code $&code, $&wrong wrong of 64"
  let total = total + wrong
  destroy all
end

echo "qed_errors = $&total"
.endc

.end
