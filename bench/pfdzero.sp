pfd and pump: net charge at zero phase error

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

* load of a rig's input stage, so that each source inverter carries the gates of both inputs
.subckt load vdd in
xp t in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn t in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xc t 0 cparasitic C=15f
.ends

vdd vdd 0 {vdd}
vben ben 0 {vdd}
ven en0 0 pwl(0 0 1n 0 1.04n {vdd})
ren en0 en 50

* Both inputs of a rig see the same edge for cycles 0 to 11. Then fb skips cycles 12 and 13,
* so up stays on alone, and ref skips cycles 14 to 16, so down stays on alone. The gates switch
* while the clock is low.
vclk c0 0 pulse(0 {vdd} 2n 40p 40p 793.333p 1.666667n)
bref r0 0 v = (time < 24.5667n || time > 29.5667n) ? v(c0) : 0
bfb f0 0 v = (time < 21.2333n || time > 24.5667n) ? v(c0) : 0

rzr1 r0 czr1 50
xkzr1 vdd czr1 azr1 kinv
xdzr1 vdd azr1 load
rzf1 f0 czf1 50
xkzf1 vdd czf1 azf1 kinv
xdzf1 vdd azf1 load
xz1 vdd azr1 azf1 ben en vz1 rig
vz1 vz1 0 {0.45*vdd}

rzr2 r0 czr2 50
xkzr2 vdd czr2 azr2 kinv
xdzr2 vdd azr2 load
rzf2 f0 czf2 50
xkzf2 vdd czf2 azf2 kinv
xdzf2 vdd azf2 load
xz2 vdd azr2 azf2 ben en vz2 rig
vz2 vz2 0 {0.49*vdd}

rzr3 r0 czr3 50
xkzr3 vdd czr3 azr3 kinv
xdzr3 vdd azr3 load
rzf3 f0 czf3 50
xkzf3 vdd czf3 azf3 kinv
xdzf3 vdd azf3 load
xz3 vdd azr3 azf3 ben en vz3 rig
vz3 vz3 0 {0.535*vdd}

rzr4 r0 czr4 50
xkzr4 vdd czr4 azr4 kinv
xdzr4 vdd azr4 load
rzf4 f0 czf4 50
xkzf4 vdd czf4 azf4 kinv
xdzf4 vdd azf4 load
xz4 vdd azr4 azf4 ben en vz4 rig
vz4 vz4 0 {0.58*vdd}

rzr5 r0 czr5 50
xkzr5 vdd czr5 azr5 kinv
xdzr5 vdd azr5 load
rzf5 f0 czf5 50
xkzf5 vdd czf5 azf5 kinv
xdzf5 vdd azf5 load
xz5 vdd azr5 azf5 ben en vz5 rig
vz5 vz5 0 {0.62*vdd}

.tran 10p 30.4n
.options method=trap

.control
set num_threads=1
save i(vz1) i(vz2) i(vz3) i(vz4) i(vz5)
run

let period = 1/600e6
let first = 2e-9
* zero-error charge over cycles 4 to 11 at each vctrl point
let from = first + 4*period - period/4
let to = from + 8*period
meas tran q1 integ i(vz1) from=$&from to=$&to
meas tran q2 integ i(vz2) from=$&from to=$&to
meas tran q3 integ i(vz3) from=$&from to=$&to
meas tran q4 integ i(vz4) from=$&from to=$&to
meas tran q5 integ i(vz5) from=$&from to=$&to

* each point's own pump current: up alone in cycle 13, down alone in cycle 16
let ufrom = first + 13*period - period/4
let uto = ufrom + period
let dfrom = first + 16*period - period/4
let dto = dfrom + period
meas tran iup1 avg i(vz1) from=$&ufrom to=$&uto
meas tran idn1 avg i(vz1) from=$&dfrom to=$&dto
meas tran iup2 avg i(vz2) from=$&ufrom to=$&uto
meas tran idn2 avg i(vz2) from=$&dfrom to=$&dto
meas tran iup3 avg i(vz3) from=$&ufrom to=$&uto
meas tran idn3 avg i(vz3) from=$&dfrom to=$&dto
meas tran iup4 avg i(vz4) from=$&ufrom to=$&uto
meas tran idn4 avg i(vz4) from=$&dfrom to=$&dto
meas tran iup5 avg i(vz5) from=$&ufrom to=$&uto
meas tran idn5 avg i(vz5) from=$&dfrom to=$&dto

* charge as ps of phase at each point's current
let zq = vector(5)
let icp = vector(5)
let zq[0] = q1/8
let icp[0] = (iup1 - idn1)/2
let zq[1] = q2/8
let icp[1] = (iup2 - idn2)/2
let zq[2] = q3/8
let icp[2] = (iup3 - idn3)/2
let zq[3] = q4/8
let icp[3] = (iup4 - idn4)/2
let zq[4] = q5/8
let icp[4] = (iup5 - idn5)/2
let zps = zq/icp*1e12
echo "pump current and zero-error charge per cycle, 0.45 to 0.62 of vdd, uA and fC:"
print icp*1e6
print zq*1e15
print zps
let zero_charge_ps = vecmax(abs(zps))

print zero_charge_ps
.endc
.end
