pfd and pump at zero phase error, reset width and dead zone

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

* zero phase error: one source, both receivers, five vctrl points
vclk c0 0 pulse(0 {vdd} 2n 40p 40p 793.333p 1.666667n)
rz1 c0 cz1 50
xkz1 vdd cz1 az1 kinv
xz1 vdd az1 az1 ben en vz1 rig
vz1 vz1 0 {0.45*vdd}
rz2 c0 cz2 50
xkz2 vdd cz2 az2 kinv
xz2 vdd az2 az2 ben en vz2 rig
vz2 vz2 0 {0.49*vdd}
rz3 c0 cz3 50
xkz3 vdd cz3 az3 kinv
xz3 vdd az3 az3 ben en vz3 rig
vz3 vz3 0 {0.535*vdd}
rz4 c0 cz4 50
xkz4 vdd cz4 az4 kinv
xz4 vdd az4 az4 ben en vz4 rig
vz4 vz4 0 {0.58*vdd}
rz5 c0 cz5 50
xkz5 vdd cz5 az5 kinv
xz5 vdd az5 az5 ben en vz5 rig
vz5 vz5 0 {0.62*vdd}

* pump current: up alone (fb never rises) and down alone (ref never rises)
vlow low 0 0
rzu c0 czu 50
xkzu vdd czu azu kinv
xzu vdd azu low ben en vzu rig
vzu vzu 0 {0.535*vdd}
rzd c0 czd 50
xkzd vdd czd azd kinv
xzd vdd low azd ben en vzd rig
vzd vzd 0 {0.535*vdd}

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
save v(xs.up) v(xs.dn) i(vz1) i(vz2) i(vz3) i(vz4) i(vz5) i(vzu) i(vzd) v(vdd)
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

* zero-error charge over cycles 4 to 15 at each vctrl point, as ps of phase
let from = first + 4*period - period/4
let to = from + 12*period
meas tran iup avg i(vzu) from=$&from to=$&to
meas tran idn avg i(vzd) from=$&from to=$&to
let icp = (iup - idn)/2
echo "pump current up $&iup A, down $&idn A"
meas tran q1 integ i(vz1) from=$&from to=$&to
meas tran q2 integ i(vz2) from=$&from to=$&to
meas tran q3 integ i(vz3) from=$&from to=$&to
meas tran q4 integ i(vz4) from=$&from to=$&to
meas tran q5 integ i(vz5) from=$&from to=$&to
let zq = vector(5)
let zq[0] = q1/12
let zq[1] = q2/12
let zq[2] = q3/12
let zq[3] = q4/12
let zq[4] = q5/12
let zps = zq/icp*1e12
echo "zero-error charge per cycle, 0.45 to 0.62 of vdd, fC:"
print zq*1e15
print zps
let zero_charge_ps = vecmax(abs(zps))

print reset_ps
print dead_zone_ps
print zero_charge_ps
.endc
.end
