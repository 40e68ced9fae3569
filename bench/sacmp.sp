sacmp through the qed mux path: hysteresis and offset calibration

.param tclk={8/600e6} vcm={0.75*vdd} span=1m nstep=80
.param t1={2*tclk} t2={t1+nstep*tclk} t3={t2+nstep*tclk}
.csparam vdd_c={vdd}
.csparam tclk_c={tclk}
.csparam t1_c={t1}
.csparam t2_c={t2}
.csparam t3_c={t3}
.csparam vcm_c={vcm}
.csparam span_c={span}

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* averages: both ends of the rppd and cmim ride on the source, so the mux path sees the
* average's impedance. The comparator's sampling and kickback still pull each average off its
* source. In a hand run at tt (schematic, middle code) the comparator's input sat 60 uV below the
* source before the up trip and within 3 uV of it before the down trip, so most of the spacing
* of the trips comes from this memory rather than from the latch.
Vramp srcp 0 pwl(0 {vcm-span} {t1} {vcm-span} {t2} {vcm+span} {t3} {vcm-span})

* rises on the ramp's way down, for the stop condition below; it has the ramp's corners, so
* it adds no time step
Vdown down 0 pwl(0 0 {t2} 0 {t3} 1)
Vref srcn 0 {vcm}
Vside srcq 0 {vcm}
XRp srcp avp VSS rppd w=0.5e-6 l=389e-6 b=0 m=1
XCp avp srcp cap_cmim w=36.5e-6 l=36.5e-6 m=1
XRn srcn avn VSS rppd w=0.5e-6 l=389e-6 b=0 m=1
XCn avn srcn cap_cmim w=36.5e-6 l=36.5e-6 m=1
XRq srcq avq VSS rppd w=0.5e-6 l=389e-6 b=0 m=1
XCq avq srcq cap_cmim w=36.5e-6 l=36.5e-6 m=1

* qed's mux path at sel = 1: before = avg0 (avn), after = avg1 (avp)
Xb0 VDD VSS sel0 avq avn before_lo qed_mux2
Xb1 VDD VSS sel0 avq avq before_hi qed_mux2
Xb2 VDD VSS sel1 before_lo before_hi before qed_mux2
Xf0 VDD VSS sel0 avn avp after_lo qed_mux2
Xf1 VDD VSS sel0 avq avq after_hi qed_mux2
Xf2 VDD VSS sel1 after_lo after_hi after qed_mux2
Xc0 VDD VSS chop after before chp qed_mux2
Xc1 VDD VSS chop before after chn qed_mux2
Xk0 VDD VSS cal chp before inp_m qed_mux2
Xk1 VDD VSS cal chn before inn qed_mux2

* offset added in series with the comparator input
Vos inp_m inp dc 0

* controls through 1 kOhm
Vsel0 sel0_s 0 {vdd}
Rsel0 sel0_s sel0 1k
Vsel1 sel1_s 0 0
Rsel1 sel1_s sel1 1k
Vchop chop_s 0 0
Rchop chop_s chop 1k
Vcal cal_s 0 0
Rcal cal_s cal 1k
Vt0 ot0_s 0 0
Rt0 ot0_s ot0 1k
Vt1 ot1_s 0 0
Rt1 ot1_s ot1 1k
Vt2 ot2_s 0 0
Rt2 ot2_s ot2 1k
Vt3 ot3_s 0 0
Rt3 ot3_s ot3 1k
Vt4 ot4_s 0 0
Rt4 ot4_s ot4 1k
Vt5 ot5_s 0 {vdd}
Rt5 ot5_s ot5 1k

* clk8 at 75 MHz, 50 ps edges through two inverters
Vclk clk_s 0 pulse(0 {vdd} 5n 50p 50p {tclk/2-50p} {tclk})
Rclk clk_s clk_in 50
XK1p clk_b clk_in VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XK1n clk_b clk_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XK2p clk clk_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XK2n clk clk_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCk clk VSS cparasitic C=5f

* comparator and the output XOR's load
Xcmp VDD VSS clk inp inn q qb ot0 ot1 ot2 ot3 ot4 ot5 sacmp
XLq q VSS cparasitic C=3f
XLqb qb VSS cparasitic C=3f

.option method=trap reltol=1e-5

.control
let half = vdd_c / 2

* keep each step of a full trial within a fiftieth of a clk8 cycle
let tmax = tclk_c / 50

* step the probes and ramps within a twentieth at trtol=20
* Full trials keep a fiftieth and the usual 7, because a trial next to balance turns on any change
* of step. On the ramps a trip moved by at most one decision (0.025 mV, fast, schematic).
let tramp = tclk_c / 20

let hmax = -1e9
let hmin = 1e9
let worst = 0
let verdict = 0

let qlow = vdd_c / 5

* trial windows
let t_probe = 7n + tclk_c
let t_from = 7n + 2 * tclk_c
let t_nine = 7n + 11 * tclk_c
let t_to = 7n + 18 * tclk_c

* verdicts by trim code, -1 while unknown
let probe = vector(64)
let full = vector(64)
let force = vector(64)
let used = vector(64)

foreach offset 8m -8m
  alter vos dc = $offset

  * binary search with one average on both inputs, 16 decisions a bit
  * A trial far from balance is decided on a probe of its second decision. Only a trial next to
  * balance can be turned by kickback memory, so a probed trial that ends next to the code found
  * is run in full and the search repeated.
  alter vcal dc = $&vdd_c
  let probe = vector(64) * 0 - 1
  let full = vector(64) * 0 - 1
  let force = vector(64) * 0
  let again = 1
  while again > 0
    let again = 0
    let used = vector(64) * 0
    let code = 0
    let bit = 32
    while bit >= 1
      let trial = code + bit

      * reuse any verdict already found for this code
      let quick = 0
      if bit > 1 & force[trial] < 1
        let quick = 1
      end
      let verdict = full[trial]
      if verdict < 0 & quick > 0
        let verdict = probe[trial]
      end

      if verdict < 0
        let rest = trial
        let k = 0
        while k < 6
          let level = (rest - 2 * floor(rest / 2)) * vdd_c
          alter vt$&k dc = $&level
          let rest = floor(rest / 2)
          let k = k + 1
        end
      end

      * probe the second decision, with the first 2 ns of the third in its window
      * Probes step like the ramps, because a trial far from balance does not turn on a microvolt.
      if verdict < 0 & quick > 0
        option trtol=20
        let t_end = t_from + 0.1n
        tran $&tramp $&t_end
        option trtol=7
        meas tran qone avg v(q) from=$&t_probe to=$&t_from
        if qone > vdd_c * 8 / 9
          let verdict = 1
        end
        if qone < vdd_c / 9
          let verdict = 0
        end
        destroy all
        let probe[$&trial] = verdict
      end

      * run nine decisions, which settle the majority of sixteen when they agree
      if verdict < 0
        let t_end = t_nine + 0.1n
        tran $&tmax $&t_end
        meas tran qnine avg v(q) from=$&t_from to=$&t_nine
        if qnine > vdd_c * 8 / 9
          let verdict = 1
        end
        if qnine < vdd_c / 9
          let verdict = 0
        end
        destroy all

        * run all sixteen otherwise
        if verdict < 0
          echo "offset $offset V: trial $&trial split over nine decisions, running sixteen"
          let t_end = t_to + 0.1n
          tran $&tmax $&t_end
          meas tran qavg avg v(q) from=$&t_from to=$&t_to
          let verdict = 0
          if qavg > half
            let verdict = 1
          end
          destroy all
        end
        let full[$&trial] = verdict
      end

      if full[trial] < 0
        let used[$&trial] = 1
      end
      if verdict > 0
        let code = trial
      end
      let bit = floor(bit / 2)
    end

    * run in full any probed trial next to the code found
    let k = code
    while k <= code + 1 & k < 64
      if used[k] > 0
        echo "offset $offset V: probed trial $&k lies next to code $&code, running it in full"
        let force[$&k] = 1
        let again = 1
      end
      let k = k + 1
    end
  end
  echo "offset $offset V: code $&code found"

  * ramp at the code found
  * Keep the whole ramp and its step. The averages hold the kickback of about 30 decisions, so a
  * shorter ramp or a turn at the up trip reads less hysteresis from the same comparator.
  let rest = code
  let k = 0
  while k < 6
    let level = (rest - 2 * floor(rest / 2)) * vdd_c
    alter vt$&k dc = $&level
    let rest = floor(rest / 2)
    let k = k + 1
  end
  alter vcal dc = 0

  * ramp at trtol=20
  option trtol=20

  * stop once q has fallen on the way down, because nothing after the down trip is measured
  stop when v(down) > 0 when v(q) < $&qlow
  tran $&tramp $&t3_c
  let points = length(time)
  echo "offset $offset V: ramp in $&points time points"
  option trtol=7

  * check that both trips lie on the ramp
  meas tran qstart find v(q) at=$&t1_c
  meas tran qtop find v(q) at=$&t2_c
  meas tran qrise max v(q) from=$&t1_c to=$&t2_c
  meas tran qfall min v(q) from=$&t2_c
  let inside = 1
  if qstart > half
    echo "offset $offset V: code $&code, q already high at the ramp's start"
    let inside = 0
  end
  if qrise < half
    echo "offset $offset V: code $&code, no up trip below the ramp's top"
    let inside = 0
  end
  if qtop < half
    echo "offset $offset V: code $&code, q low at the ramp's top"
    let inside = 0
  end
  if qfall > half
    echo "offset $offset V: code $&code, no down trip above the ramp's end"
    let inside = 0
  end

  * read the trips, or fail both figures with the ramp's span when a trip is off the ramp
  let h = 2000 * span_c
  let mid = 2000 * span_c
  if inside > 0
    meas tran tup when v(q)=$&half rise=1 td=$&t1_c
    meas tran tdn when v(q)=$&half fall=1 td=$&t2_c
    meas tran vup find v(srcp) at=$&tup
    meas tran vdn find v(srcp) at=$&tdn
    let h = (vup - vdn) * 1000
    let mid = ((vup + vdn) / 2 - vcm_c) * 1000
    echo "offset $offset V: code $&code, residual $&mid mV, trips apart by $&h mV"
  else
    echo "offset $offset V: both figures set to the ramp's span, $&h mV, to fail"
  end
  if h > hmax
    let hmax = h
  end
  if h < hmin
    let hmin = h
  end
  if abs(mid) > worst
    let worst = abs(mid)
  end
  destroy all
  delete all
end

* keep the sign, so that trips the wrong way round fail
let hyst = hmax
if hmin < 0
  let hyst = hmin
end
echo "hysteresis_mv = $&hyst"
echo "cal_offset_mv = $&worst"
.endc

.end
