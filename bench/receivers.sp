pfd receivers: delay from the pin's driven edge against a tap-like 300 ps edge

.param tramp=2.4n

* load a tap like the line: the next stage (band 7), two combiner inputs, a lockdet dummy and
* 15 fF of wire
.subckt tapload VDD VSS tap vn vp
xnext VDD VSS tap VDD na vn vp VDD VDD VDD VDD VDD VDD VDD dl_stage
xcp ca tap VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xcn ca tap VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
xlp la tap VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xln la tap VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xwn na VSS cparasitic C=2f
xwc ca VSS cparasitic C=2f
xwl la VSS cparasitic C=2f
xwt tap VSS cparasitic C=15f
.ends

* load each receiver with a pfd input
.subckt pfdload VDD VSS in
xp pa in VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xn pa in VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
xw pa VSS cparasitic C=2f
.ends

vdd VDD 0 {vdd}
vss VSS 0 0
vhalf half 0 {vdd/2}
vctrl vctrl 0 {0.535*vdd}
xctrl VDD VSS vctrl vn vp dl_ctrl

* drive the pin as the condition of use states: a copy of the restoring inverter (6/3 um), fed
* from a 40 ps source through 50 ohm and a kit-size inverter, high and low as long as the tap
vsrc src 0 pulse(0 {vdd} 1n 40p 40p {tramp+1.46n} {2*tramp+3n})
rsrc src srcr 50
xbp1 pinb srcr VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbn1 pinb srcr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbp2 pin pinb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xbn2 pin pinb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xlpin VDD VSS pin vn vp tapload
xrpin VDD VSS pin opin ref_pfd
xopin VDD VSS opin pfdload

* drive the tap from a linear ramp through a restoring inverter, as the starved node does in band 7
vramp ramp 0 pulse({vdd} 0 1n {tramp} {tramp} 1.5n {2*tramp+3n})
xtp tap ramp VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xtn tap ramp VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xltap VDD VSS tap vn vp tapload
vrx VDDR 0 {vdd}
xrtap VDDR VSS tap otap ref_pfd
xotap VDD VSS otap pfdload

* Use gear: trapezoidal steps stopped at fast with a time step too small near the second pin edge,
* with the tap loaded by a band 7 stage.
.option method=gear

.control
set num_threads=1

* fit the ramp so that the tap edge is 300 ps (20 to 80 %), a fixed four steps
let ramp_s = 2.4e-9
let step = 0
while step < 4
  alterparam tramp = $&ramp_s
  reset
  tran 1p 5n
  let vh = v(half)[0]
  let v20 = 0.4*vh
  let v80 = 1.6*vh
  meas tran t20 when v(tap)=v20 rise=1
  meas tran t80 when v(tap)=v80 rise=1
  let edge_ps = (t80 - t20)*1e12
  echo "ramp $&ramp_s s gives a $&edge_ps ps tap edge"
  let ramp_s = ramp_s*300/edge_ps
  let step = step + 1
end
alterparam tramp = $&ramp_s
reset

* run two edges of each kind and time the second
let stop_s = 3e-9 + 2*(2*ramp_s + 3e-9)
tran 1p $&stop_s
let vh = v(half)[0]
let v20 = 0.4*vh
let v80 = 1.6*vh
meas tran pr20 when v(pin)=v20 rise=2
meas tran pr80 when v(pin)=v80 rise=2
meas tran pf80 when v(pin)=v80 fall=2
meas tran pf20 when v(pin)=v20 fall=2
meas tran tr20 when v(tap)=v20 rise=2
meas tran tr80 when v(tap)=v80 rise=2
meas tran tf80 when v(tap)=v80 fall=2
meas tran tf20 when v(tap)=v20 fall=2
meas tran pin_rise when v(pin)=vh rise=2
meas tran pin_fall when v(pin)=vh fall=2
meas tran tap_rise when v(tap)=vh rise=2
meas tran tap_fall when v(tap)=vh fall=2
meas tran opin_rise when v(opin)=vh rise=2
meas tran opin_fall when v(opin)=vh fall=2
meas tran otap_rise when v(otap)=vh rise=2
meas tran otap_fall when v(otap)=vh fall=2

* measure one receiver's static current, input low and input high
meas tran rx_low_a avg i(vrx) from=0.5n to=0.95n
let high_from = tap_rise + 1n
let high_to = tap_rise + 1.5n
meas tran rx_high_a avg i(vrx) from=high_from to=high_to
let static_low_ua = -rx_low_a*1e6
let static_high_ua = -rx_high_a*1e6

let pin_edge_ps = (pr80 - pr20)*1e12
let pin_fall_edge_ps = (pf20 - pf80)*1e12
let tap_edge_ps = (tr80 - tr20)*1e12
let tap_fall_edge_ps = (tf20 - tf80)*1e12
let pin_delay_ps = (opin_rise - pin_rise)*1e12
let tap_delay_ps = (otap_rise - tap_rise)*1e12
let pin_fall_delay_ps = (opin_fall - pin_fall)*1e12
let tap_fall_delay_ps = (otap_fall - tap_fall)*1e12
let rise_skew_ps = tap_delay_ps - pin_delay_ps
let fall_skew_ps = tap_fall_delay_ps - pin_fall_delay_ps
let edge_skew_ps = abs(rise_skew_ps)

echo "pin_edge_ps = $&pin_edge_ps"
echo "tap_edge_ps = $&tap_edge_ps"
echo "pin_fall_edge_ps = $&pin_fall_edge_ps"
echo "tap_fall_edge_ps = $&tap_fall_edge_ps"
echo "pin_delay_ps = $&pin_delay_ps"
echo "tap_delay_ps = $&tap_delay_ps"
echo "pin_fall_delay_ps = $&pin_fall_delay_ps"
echo "tap_fall_delay_ps = $&tap_fall_delay_ps"
echo "rise_skew_ps = $&rise_skew_ps"
echo "fall_skew_ps = $&fall_skew_ps"
echo "static_low_ua = $&static_low_ua"
echo "static_high_ua = $&static_high_ua"
echo "edge_skew_ps = $&edge_skew_ps"
.endc

.end
