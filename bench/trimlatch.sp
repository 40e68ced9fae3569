trim code register under a skewed 31 <-> 32 code change

.param period={1/600e6} clk8={8*period} edge=40p bitedge=50p
* Load is held low for four periods, half a clk8, on each side of a change. Every output edge has
* settled within three edges of a load or code edge, so a longer hold would only repeat settled edges.
.param hold={4*period}
* code changes, each at its own point of the phase period. Each load fall comes about four periods
* after the load rise before it, by which time every output edge has settled.
.param change1={clk8+hold}
.param change2={change1+2*hold+4.25*period}
.param change3={change2+2*hold+4.25*period}
.param change4={change3+2*hold+4.25*period}
* fixed bit skew: the low bits move 40 to 200 ps before bit 5, so the code passes through 0 on the way up and 63 on the way down
.param skew0=-100p skew1=-60p skew2=-20p skew3=20p skew4=60p skew5=100p

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* phase from a combiner-like driver, 50 ohm source, 40 ps edges
Vclk clk_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
Rclk clk_src clk_s 50
Cclk clk_s 0 2f
Xclk1p clk_b clk_s VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xclk1n clk_b clk_s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xclk2p in clk_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
Xclk2n in clk_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1

* reference chains held at codes 31 and 32
Xtrim31 VDD VSS in t31 VDD VDD VDD VDD VDD VSS VDD trim
Xbuf31 VDD VSS t31 q31 obuf
Xload31 q31 VSS cap_cmim w=9.9u l=9.9u m=1
Xtrim32 VDD VSS in t32 VSS VSS VSS VSS VSS VDD VDD trim
Xbuf32 VDD VSS t32 q32 obuf
Xload32 q32 VSS cap_cmim w=9.9u l=9.9u m=1

* code bits from the logic: 31, then 32, 31, 32 and 31 again, each bit late by its own skew
Vb0 b0_src 0 pwl(0 {vdd} {change1+skew0} {vdd} {change1+skew0+bitedge} 0 {change2+skew0} 0 {change2+skew0+bitedge} {vdd}
+ {change3+skew0} {vdd} {change3+skew0+bitedge} 0 {change4+skew0} 0 {change4+skew0+bitedge} {vdd})
Vb1 b1_src 0 pwl(0 {vdd} {change1+skew1} {vdd} {change1+skew1+bitedge} 0 {change2+skew1} 0 {change2+skew1+bitedge} {vdd}
+ {change3+skew1} {vdd} {change3+skew1+bitedge} 0 {change4+skew1} 0 {change4+skew1+bitedge} {vdd})
Vb2 b2_src 0 pwl(0 {vdd} {change1+skew2} {vdd} {change1+skew2+bitedge} 0 {change2+skew2} 0 {change2+skew2+bitedge} {vdd}
+ {change3+skew2} {vdd} {change3+skew2+bitedge} 0 {change4+skew2} 0 {change4+skew2+bitedge} {vdd})
Vb3 b3_src 0 pwl(0 {vdd} {change1+skew3} {vdd} {change1+skew3+bitedge} 0 {change2+skew3} 0 {change2+skew3+bitedge} {vdd}
+ {change3+skew3} {vdd} {change3+skew3+bitedge} 0 {change4+skew3} 0 {change4+skew3+bitedge} {vdd})
Vb4 b4_src 0 pwl(0 {vdd} {change1+skew4} {vdd} {change1+skew4+bitedge} 0 {change2+skew4} 0 {change2+skew4+bitedge} {vdd}
+ {change3+skew4} {vdd} {change3+skew4+bitedge} 0 {change4+skew4} 0 {change4+skew4+bitedge} {vdd})
Vb5 b5_src 0 pwl(0 0 {change1+skew5} 0 {change1+skew5+bitedge} {vdd} {change2+skew5} {vdd} {change2+skew5+bitedge} 0
+ {change3+skew5} 0 {change3+skew5+bitedge} {vdd} {change4+skew5} {vdd} {change4+skew5+bitedge} 0)
Rb0 b0_src b0 200
Rb1 b1_src b1 200
Rb2 b2_src b2 200
Rb3 b3_src b3 200
Rb4 b4_src b4 200
Rb5 b5_src b5 200

* load falls one hold before each change and rises one hold after it
Vload load_src 0 pwl(0 {vdd}
+ {change1-hold} {vdd} {change1-hold+bitedge} 0 {change1+hold} 0 {change1+hold+bitedge} {vdd}
+ {change2-hold} {vdd} {change2-hold+bitedge} 0 {change2+hold} 0 {change2+hold+bitedge} {vdd}
+ {change3-hold} {vdd} {change3-hold+bitedge} 0 {change3+hold} 0 {change3+hold+bitedge} {vdd}
+ {change4-hold} {vdd} {change4-hold+bitedge} 0 {change4+hold} 0 {change4+hold+bitedge} {vdd})
Rload load_src load 200

* toggling chain
Xtrimx VDD VSS in tx b0 b1 b2 b3 b4 b5 load trim
Xbufx VDD VSS tx qx obuf
Xloadx qx VSS cap_cmim w=9.9u l=9.9u m=1

.option method=trap
.control
save v(vdd) v(in) v(q31) v(q32) v(qx)
tran 5p 100.2667n 0 10p
let half = v(vdd)[0] / 2
let worst_rise = 0
let worst_fall = 0

* compare the delay of each edge from the sixth on with the same edge of both reference chains
let n = 6
while n <= 59
  meas tran r31 trig v(in) val=half rise=n targ v(q31) val=half rise=n
  meas tran r32 trig v(in) val=half rise=n targ v(q32) val=half rise=n
  meas tran rx trig v(in) val=half rise=n targ v(qx) val=half rise=n
  meas tran f31 trig v(in) val=half fall=n targ v(q31) val=half fall=n
  meas tran f32 trig v(in) val=half fall=n targ v(q32) val=half fall=n
  meas tran fx trig v(in) val=half fall=n targ v(qx) val=half fall=n
  let up = rx - (r31 + r32 + abs(r31 - r32)) / 2
  let down = (r31 + r32 - abs(r31 - r32)) / 2 - rx
  if up > worst_rise
    let worst_rise = up
  end
  if down > worst_rise
    let worst_rise = down
  end
  let up = fx - (f31 + f32 + abs(f31 - f32)) / 2
  let down = (f31 + f32 - abs(f31 - f32)) / 2 - fx
  if up > worst_fall
    let worst_fall = up
  end
  if down > worst_fall
    let worst_fall = down
  end
  let n = n + 1
end

* report the worst edge
meas tran step_rise trig v(q31) val=half rise=56 targ v(q32) val=half rise=56
meas tran step_fall trig v(q31) val=half fall=56 targ v(q32) val=half fall=56
let worst = worst_rise
if worst_fall > worst
  let worst = worst_fall
end
let code_step_ps = step_rise * 1e12
let rise_ps = worst_rise * 1e12
let fall_ps = worst_fall * 1e12
let glitch_ps = worst * 1e12
echo code 31 to 32 step on the rising edge, then rising and falling edges beyond the codes' delays, ps
print code_step_ps rise_ps fall_ps
print glitch_ps
.endc
.end
