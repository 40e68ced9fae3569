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

.tran 10p 21.7n
.options method=trap

.control
set num_threads=1
save i(vz1) i(vz2) i(vz3) i(vz4) i(vz5) i(vzu) i(vzd)
run

let period = 1/600e6
let first = 2e-9
* zero-error charge over cycles 4 to 11 at each vctrl point, as ps of phase
let from = first + 4*period - period/4
let to = from + 8*period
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
let zq[0] = q1/8
let zq[1] = q2/8
let zq[2] = q3/8
let zq[3] = q4/8
let zq[4] = q5/8
let zps = zq/icp*1e12
echo "zero-error charge per cycle, 0.45 to 0.62 of vdd, fC:"
print zq*1e15
print zps
let zero_charge_ps = vecmax(abs(zps))

print zero_charge_ps
.endc
.end
