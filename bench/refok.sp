ref_ok one-shot: drop after clk8 stops low and high, hold while it runs

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* kit inverter (sg13g2_inv_2 sizes) as the clk8 driver
.subckt clkdrv vdd in out
xp out in vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
xn out in 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ends

* one kit input (sg13g2_inv_1 sizes)
.subckt gatein vdd in
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xc out 0 cparasitic C=2f
.ends

* clk8 at 37.5 MHz: ten cycles, stopped low for 307 ns, ten cycles and a rising edge,
* stopped high for 307 ns, then four cycles from a falling edge.
* The source is clk8's complement, because the driver inverts.
vsrc src 0 pwl(
+ 0 {vdd} 1.950n {vdd} 2.050n 0 15.283n 0 15.383n {vdd} 28.617n {vdd} 28.717n 0 41.950n 0
+ 42.050n {vdd} 55.283n {vdd} 55.383n 0 68.617n 0 68.717n {vdd} 81.950n {vdd} 82.050n 0 95.283n 0
+ 95.383n {vdd} 108.617n {vdd} 108.717n 0 121.950n 0 122.050n {vdd} 135.283n {vdd} 135.383n 0
+ 148.617n 0 148.717n {vdd} 161.950n {vdd} 162.050n 0 175.283n 0 175.383n {vdd} 188.617n {vdd}
+ 188.717n 0 201.950n 0 202.050n {vdd} 215.283n {vdd} 215.383n 0 228.617n 0 228.717n {vdd}
+ 241.950n {vdd} 242.050n 0 255.283n 0 255.383n {vdd} 561.950n {vdd} 562.050n 0 575.283n 0
+ 575.383n {vdd} 588.617n {vdd} 588.717n 0 601.950n 0 602.050n {vdd} 615.283n {vdd} 615.383n 0
+ 628.617n 0 628.717n {vdd} 641.950n {vdd} 642.050n 0 655.283n 0 655.383n {vdd} 668.617n {vdd}
+ 668.717n 0 681.950n 0 682.050n {vdd} 695.283n {vdd} 695.383n 0 708.617n 0 708.717n {vdd}
+ 721.950n {vdd} 722.050n 0 735.283n 0 735.383n {vdd} 748.617n {vdd} 748.717n 0 761.950n 0
+ 762.050n {vdd} 775.283n {vdd} 775.383n 0 788.617n 0 788.717n {vdd} 801.950n {vdd} 802.050n 0
+ 815.283n 0 815.383n {vdd} 828.617n {vdd} 828.717n 0 1135.283n 0 1135.383n {vdd} 1148.617n {vdd}
+ 1148.717n 0 1161.950n 0 1162.050n {vdd} 1175.283n {vdd} 1175.383n 0 1188.617n 0 1188.717n {vdd}
+ 1201.950n {vdd} 1202.050n 0 1215.283n 0 1215.383n {vdd} 1228.617n {vdd} 1228.717n 0 1241.950n 0
+ 1242.050n {vdd}
+ )
rsrc src srcr 200
csrc srcr 0 5f
xdrv vdd srcr clk8 clkdrv
xclkwire clk8 0 cparasitic C=20f

* device under test
xdut vdd vss clk8 ref_ok refok

* controller input: the synchroniser's D and the lock clear
xin1 vdd ref_ok gatein
xin2 vdd ref_ok gatein

.options method=trap
.control
set num_threads=1
save v(vdd) v(clk8) v(ref_ok) v(xdut.th) v(xdut.tl)
echo "refok: 1.25 us transient, clk8 at 37.5 MHz"
tran 50p 1250n 0 100p

let vh = v(vdd)[0]/2
let points = length(time)
let t = time[1,points-1]

* find the clk8 edges that start and stop each run
meas tran run1_from when v(clk8)=vh rise=2
meas tran stop_low when v(clk8)=vh fall=10
meas tran run2_from when v(clk8)=vh rise=12
meas tran stop_high when v(clk8)=vh rise=21
meas tran restart_high when v(clk8)=vh fall=21
meas tran run3_from when v(clk8)=vh fall=22
meas tran run3_to when v(clk8)=vh fall=25

* time the drop after each stop
meas tran drop_low_at when v(ref_ok)=vh fall=1 from=stop_low
meas tran drop_high_at when v(ref_ok)=vh fall=1 from=stop_high
let drop_low_ns = (drop_low_at - stop_low)*1e9
let drop_high_ns = (drop_high_at - stop_high)*1e9
echo "ref_ok fell $&drop_low_ns ns after clk8 stopped low, $&drop_high_ns ns after it stopped high"
let drop_ns = drop_low_ns
if drop_high_ns > drop_ns
  let drop_ns = drop_high_ns
end

* count dips below half supply from each run's third edge to its last
let oklow = v(ref_ok) lt vh
let falls = oklow[1,points-1] and not oklow[0,points-2]
let run1 = (t gt run1_from) and (t le stop_low)
let run2 = (t gt run2_from) and (t le stop_high)
let run3 = (t gt run3_from) and (t le run3_to)
let dips = falls and (run1 or run2 or run3)
meas tran ok_run1 find v(ref_ok) at=run1_from
meas tran ok_run2 find v(ref_ok) at=run2_from
meas tran ok_run3 find v(ref_ok) at=run3_from
let low_at_start = (ok_run1 lt vh) + (ok_run2 lt vh) + (ok_run3 lt vh)
let false_drops = mean(dips)*length(dips) + low_at_start

* count clk8 edges until ref_ok is high, from power-up and after each stop
meas tran up_first when v(ref_ok)=vh rise=1
meas tran up_after_low when v(ref_ok)=vh rise=1 from=drop_low_at
meas tran up_after_high when v(ref_ok)=vh rise=1 from=restart_high
let clkhigh = v(clk8) gt vh
let toggles = clkhigh[1,points-1] ne clkhigh[0,points-2]
let count = length(toggles)
let start_edges = mean(toggles and (t le up_first))*count
let low_edges = mean(toggles and (t gt drop_low_at) and (t le up_after_low))*count
let high_edges = mean(toggles and (t gt drop_high_at) and (t le up_after_high))*count
echo "clk8 edges until ref_ok: $&start_edges from power-up, $&low_edges after the low stop, $&high_edges after the high stop"
let rise_edges = start_edges
if low_edges > rise_edges
  let rise_edges = low_edges
end
if high_edges > rise_edges
  let rise_edges = high_edges
end

* report the timer peaks while clk8 runs, as a share of the supply
meas tran peak_th max v(xdut.th) from=run2_from to=stop_high
meas tran peak_tl max v(xdut.tl) from=run2_from to=stop_high
let peak_th_pct = 100*peak_th/v(vdd)[0]
let peak_tl_pct = 100*peak_tl/v(vdd)[0]
echo "timer peaks while running: $&peak_th_pct % of vdd (high half), $&peak_tl_pct % (low half)"

print drop_ns
print false_drops
print rise_edges
.endc
.end
