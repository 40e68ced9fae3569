# Design failures

Each entry is a design that did not work, why, and what was changed. All were met on schematic
runs by hand at the corner named.

## Delay line

**Sharp reference edge against starved taps (tt, 600 MHz).** With a 26 ps reference edge and taps of
about 240 ps, stage 1 took 152 ps against 219 ps for the others, fb − refd was 120 ps and the ph0 to
ph90 spacing was 58 ps short. The starved NAND of stage 1 and `ref_pfd` are sensitive to their input
slew. An unstarved inverter pair in every stage fixed the timing but cut band 0 from 961 to 698 MHz,
so it was dropped. The reference must reach `dline` with a tap-like edge, which the benches give
through a 0.8/0.4 µm inverter with 20 fF. An input stage inside the IP that does this at every band
is on the pending list.

**Only the NAND starved (tt).** With a plain inverter after the starved NAND, rise and fall delays
differed and the difference built up along the line until tap 8 stuck high. Both halves of the stage
are starved again.

**Floating band-capacitor plates (tt).** With its switch off, a band capacitor's bottom plate was
pumped by the junction and the delay crept about 2 % over four periods. A minimum PMOS gated by the
same bit now holds each idle plate.

**Weak PMOS mirror in `dl_ctrl` (tt).** At 1/16 of the starving width, vp drifted 7 mV and the delay
moved 56 ps over 20 cycles. The mirror is now 1/4 of the width and settles in about five cycles.

**Combiner asymmetry (tt).** Widening the set PMOS made the set slower, because the 0.6 µm NAND then
drove a larger gate. NANDs of 1.2 µm and a 0.7 µm reset NMOS took the asymmetry from 25 to 4 ps.

**300 MHz missed at fast.** With 5 fF band units, band 7 reached only down to 372 MHz at fast, which is
about 1.7x faster than tt at the window bottom rather than 1.4x. The units are now 8 fF.

## Loop core

**pfd reset too long (tt).** A NAND reset path with delay inverters gave a 350 ps reset. A NOR of the
two complementary state nodes, a wide reset pull-up and light loads brought it to 124 ps at tt.

**en_pfd raced refd (tt).** `en_pfd` rose 80 ps before the first reference edge reached the pfd, and
pairing only worked because the pfd armed slowly. Two long-channel inverters after the second flop
now hold it back by about 0.65 ns.

**pfd arming too slow (slow, 60 % duty).** The arming node charged through three series PMOS into a
3.2 µm gate, and with tap 8 low for only about 160 ps the down flop never armed. The enable was
folded into the reset gate and the stack cut to two 1.6 µm PMOS. This costs reset width at slow
(172.6 ps against a 150 ps goal), which is on the pending list.

**Floating rppd body (tt).** The rppd body became a floating node inside the bias cell, and the
operating point of a larger deck failed. The body is tied to VSS.

**Bias current three times high (tt).** A 9 µm rppd gave 30 µA. It is now 24 µm long.

## Transition detector

**End cells ran fast (tt).** Cell 1, driven straight from the enable gate, was about 12 ps faster
than the rest, and cell 64 about 6 ps faster. A lead-in cell, a tail cell and a spare flop load both
ends like the middle.

**Late flag never fired (tt).** A TSPC flop still catches a D that rises up to about 50 ps after its
clock, so the late flag never fired up to +95 ps. The late flop now samples inverted tap 8.

**Detector operating point (tt).** The operating point of `td` took about 2,700 iterations. Clocked
runs start from zero with `uic` and a supply ramp.

## Trim, output buffer and comparators

**Series NMOS switch in the trim bank (tt).** The switch could not pass a high level, so delay against
code was strongly nonlinear. Each unit is now an NMOS and PMOS capacitor whose source and drain are
driven by the bit, which also moves both edges.

**Kickback into the trim latches (tt).** The 32-unit bank, driven by the latch's own inverters, upset
the latch, so code 32 acted like about 2 ps. Separate drivers now sit outside the latch loop.

**Trim reach at fast.** Reach was 24 ps at fast with a strong first inverter. It was resized to
1.08/2.16 µm, which balances reach at fast (27.5 ps) against the LSB at slow (1.54 ps).

**Slow output buffer (slow).** A 12/24 µm last stage gave a 68 ps rise into 150 fF at slow. It is now
26/58 µm (55.8 ps).

**Comparator kickback (tt, fast).** Kickback of the StrongARM put 13 mV of disturbance on the qed
averages and shifted railc's ladder taps. The comparator now samples its inputs on a track-and-hold
before the latch fires, and the switches are 2 µm wide so the hold settles at slow.

**Trim code skew (all corners, open).** One latch per bit can't stop bits skewed by ±100 ps from
straddling its closing edge, so an edge moved by up to 70 ps at slow. This is on the pending list.

**qed decisions (tt, open).** The qed gave wrong signs in 7 of 16 decisions with 12.6 mV between the
averages. The cause was not found. This is on the pending list.

## Controller and co-simulation

**d_cosim port width.** A 38-bit output port hung ngspice, and inputs above bit 31 read as 0 or folded
onto bit i mod 32. Every co-simulated port is now at most 32 bits wide.

**Yosys top lost.** `read_slang rtl/*.sv` took the co-simulation wrapper as top. The top is named
with `--top flaquad_ctrl`.

**Band thresholds.** The first thresholds were spread evenly over counts 11 to 55. They were refitted
from the line and detector benches at every corner, so that the chosen band holds the period near the
middle of its window.

## Loop

**Operating point of the whole deck (tt).** The operating point of the whole loop failed after
gmin and source stepping. The loop run now starts from zero with `uic` and ramps the supply over
2 ns, as the chip powers up.

**Run time (tt).** The loop deck took about 9 s a reference cycle, because ngspice cuts the
truncation tolerance to 1 for XSPICE devices. Setting `xtrtol` back to 7 and saving only the measured
vectors brought it to about 6 s a cycle.

## Verification set-up

**Bench entries naming too few cells (first whole CI run).** signoff hands a command bench only the
netlists of the cells that its entry names. The cp, pfd, startpfd and trimlatch entries named only
their own block, so their decks could not find bias, cp, the line cells or obuf. Each entry now
names every leaf that its deck uses.

**Logic runner exit code (first whole CI run).** `tb/run.tcl` exited 1 when a check failed, so the
planted logic bug gave no figure instead of a failure count. It now prints `failures` and exits 0
once the benches have run, and exits 2 only when one could not run.
