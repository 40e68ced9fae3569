pfd reset width and dead zone

* restored tap edges into both receivers, pfd into the pump, vctrl held by vhold
.subckt rig vdd a b ben en vhold
xpa ta a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xna ta a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xca ta 0 cparasitic C=15f
xpb tb b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xnb tb b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xcb tb 0 cparasitic C=15f
xrr vdd 0 ta ref ref_pfd
xrf vdd 0 tb fb ref_pfd
xpfd vdd 0 ref fb en up upb dn dnb pfd
xbias vdd 0 ben ibcp ibamp bias
xdummy ibamp ibamp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
vpre vpre 0 {0.535*vdd}
xcp vdd 0 up upb dn dnb ibcp 0 vpre vhold cp
.ends

* source inverter, about a tap's edge
.subckt kinv vdd in out
xp out in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xn out in 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xc out 0 cparasitic C=10f
.ends

vdd vdd 0 {vdd}
vben ben 0 {vdd}
ven en0 0 pwl(0 0 1n 0 1.04n {vdd})
ren en0 en 50

* phase steps: fb minus ref per cycle
vref r0 0 pulse(0 {vdd} 2n 40p 40p 793.333p 1.666667n)
rref r0 r1 50
xkr vdd r1 ar kinv
vfb f0 0 pwl(
+ 0 0 2.00000n 0 2.04000n {vdd} 2.83333n {vdd} 2.87333n 0 3.66667n 0
+ 3.70667n {vdd} 4.50000n {vdd} 4.54000n 0 5.33333n 0 5.37333n {vdd} 6.16667n {vdd}
+ 6.20667n 0 7.00000n 0 7.04000n {vdd} 7.83333n {vdd} 7.87333n 0 8.66867n 0
+ 8.70867n {vdd} 9.50200n {vdd} 9.54200n 0 10.33133n 0 10.37133n {vdd} 11.16467n {vdd}
+ 11.20467n 0 12.00300n 0 12.04300n {vdd} 12.83633n {vdd} 12.87633n 0 13.66367n 0
+ 13.70367n {vdd} 14.49700n {vdd} 14.53700n 0 15.33833n 0 15.37833n {vdd} 16.17167n {vdd}
+ 16.21167n 0 16.99500n 0 17.03500n {vdd} 17.82833n {vdd} 17.86833n 0 18.67667n 0
+ 18.71667n {vdd} 19.51000n {vdd} 19.55000n 0 20.32333n 0 20.36333n {vdd} 21.15667n {vdd}
+ 21.19667n 0 22.02000n 0 22.06000n {vdd} 22.85333n {vdd} 22.89333n 0 23.64667n 0
+ 23.68667n {vdd} 24.48000n {vdd} 24.52000n 0 25.38333n 0 25.42333n {vdd} 26.21667n {vdd}
+ 26.25667n 0 26.95000n 0 26.99000n {vdd} 27.78333n {vdd} 27.82333n 0 28.66667n 0
+ 28.70667n {vdd} 29.50000n {vdd} 29.54000n 0
+ )
rfb f0 f1 50
xkf vdd f1 af kinv
xs vdd ar af ben en vs rig
vs vs 0 {0.535*vdd}

.tran 10p 30.4n
.options method=trap

.control
set num_threads=1
save v(xs.up) v(xs.dn) v(vdd)
run

let period = 1/600e6
let first = 2e-9
let vh = v(vdd)[0]/2
compose deltas values 0 0 0 0 2 (-2) 3 (-3) 5 (-5) 10 (-10) 20 (-20) 50 (-50) 0
let cycles = length(deltas)

* up and down widths and their overlap in every cycle
let upw = vector(cycles)
let dnw = vector(cycles)
let overlap = vector(cycles)
let k = 0
while k < cycles
  let from = first + k*period - period/4
  let to = from + period
  meas tran ur when v(xs.up)=$&vh rise=1 from=$&from to=$&to
  meas tran uf when v(xs.up)=$&vh fall=1 from=$&from to=$&to
  meas tran dr when v(xs.dn)=$&vh rise=1 from=$&from to=$&to
  meas tran df when v(xs.dn)=$&vh fall=1 from=$&from to=$&to
  let upw[k] = (uf - ur)*1e12
  let dnw[k] = (df - dr)*1e12
  let lastrise = ur + (dr - ur)*(dr gt ur)
  let firstfall = uf + (df - uf)*(df lt uf)
  let overlap[k] = (firstfall - lastrise)*1e12
  let k = k + 1
end

* reset overlap and width offset from the zero cycles after the start
let zero = (deltas eq 0) and (vector(cycles) ge 2)
let reset_ps = mean(zero*overlap)/mean(zero)
let offset = mean(zero*(upw - dnw))/mean(zero)
echo "up minus down width at zero phase error: $&offset ps"

* dead zone: a step whose net width has the wrong sign or is under half the step
let step = deltas ne 0
let net = upw - dnw - offset
let bad = step and (net*deltas lt 0.5*deltas*deltas)
let dead_zone_ps = vecmax(bad*abs(deltas))

print reset_ps
print dead_zone_ps
.endc
.end
