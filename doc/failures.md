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

### Restored stage (starved NAND and one restoring inverter)

These runs were hand decks of nine stages with 15 or 21 fF on each tap and the pin driven through
an inverter copy, schematic, one corner each, before the stage that `dline` now uses was found.

**Wide single-finger PMOS (every corner).** The kit's PMOS model loses current per micron above
about 12 µm in one finger: at L = 0.26 µm and Vsg = 0.6 V, 7.3 µA/µm up to 12 µm, 4.6 at 20 µm and
1.3 at 30 µm. The first cut's 40 µm single-finger starving PMOS therefore carried far less than its
mirror promised, and every PMOS-side figure of the early studies below was wrong. Every device
wider than 5 µm is now split into fingers of 2.5 to 5 µm.

**Starving NMOS that never starves (tt).** With the first cut's 20 µm starving NMOS behind the NAND,
its drain sat at 0.07 V and the pull-down current (530 to 590 µA across the window) was set by the
switches. Rise and fall of a tap then differed 2 to 6x at band 7, and tap 8 stuck high. The
starving devices must be narrower than twice the switches.

**Inverting stage too slow (slow).** One starved NAND and two restoring inverters, which alternate
the starving device from stage to stage, kept tap 8's high time within 1 % of the reference duty,
but band 0 at the window top reached only 520 to 590 MHz at slow.

**Binary band capacitors against a small tuning ratio (fast).** With single-finger devices the
stage tuned only 1.3 to 1.6x across the window at fast, and no choice of three binary capacitors
gave both a 15 % overlap and 300 MHz at fast. With fingered starving devices (10 µm NMOS, 18.5 µm
PMOS, switches 5 and 10 µm) the stage tunes 1.6 to 2.2x, and binary capacitors of 25, 55 and
115 fF give 24 % or more overlap at every corner (line bench). At 125 °C they did not (Band capacitors at 125 °C).

**Stage 1 faster than the rest (tt, open).** The pin is driven by a copy of the restoring
inverter from a sharp edge, while each tap's restoring inverter sees the slow ramp of its starved
node, so the tap edges are slower than the pin's and slow down further in the higher bands. Stage 1
is 0.7 ps faster than the others at band 0, window top, and 14.5 ps faster at band 7, window
bottom (stages bench, tt). This is on the pending list. With the stage resized for band 0's
range (below), whose band 7 is larger, stage 1 leads by up to 17.3 ps at tt, 25.1 ps at slow and
11.4 ps at fast (band 7, window bottom), against 14.5, 21.2 and 10.0 ps before.

**Input devices against stage 1's lead (slow, fast, open).** The NAND waits for its input to reach
the level at which MNA can sink the starved current, so a slow tap edge starts x later than the
pin's sharp one (Design review of the plan, R33). In hand runs of one stage fed by a linear ramp of
70 or 350 ps (slow, band 7, window bottom), the slower ramp added 24.4 ps to the rising delay with
MNA at 5 µm, about 12 ps at 8 µm and 3.7 ps at 12 µm, while MPA from 6 to 14 µm moved it by less
than 3 ps. At the window top the same ramps added 52 ps at 5 µm and 31 ps at 12 µm. A wider MNA
lowers the NAND's threshold, so it also holds x low further down a falling input, and tap 8's
falling edge lags its rising one. The attempts below start from the stage of range attempt 4 (next
section), which holds band 0's range at slow, and were run with `signoff sim` of the stages and line benches, schematic.

| attempt | change | stage 1 gap, slow / fast | band 0 top, slow | band 7 bottom, fast | least overlap, slow / fast | tap 8's pulse, slow / fast | result |
|---|---|---|---|---|---|---|---|
| 1 | MPA 10 to 6 µm | 27.6 ps / not run | 823.8 MHz | not run | 23.7 % / not run | 34.3 % / not run | gap grew |
| 2 | MPA 7 µm, MNA 5 to 12 µm | 15.8 / 7.7 ps | 771.1 MHz | 275.7 MHz | 42.5 / 41.8 % | 29.8 / 23.8 % | pulse lost |
| 3 | MPA 9 µm, MNA 8 µm, MPS1 21.4 µm | 19.0 / 8.6 ps | 768.3 MHz | 273.3 MHz | 36.1 / 34.1 % | 36.5 / 33.7 % | pulse lost at the window top |

Attempt 1 freed range, because MPA's gate loads the previous tap, but left the wait as it was.
Attempt 2 brought the gap at the window bottom to 2 to 5 ps at slow, and 15.8 ps remained at the
window top, where the starved current is larger. Its falling delays grew so much that tap 8 was low
for only 23.8 % of T at fast, band 0, 60 % duty. Attempt 3 took a smaller step and a 5 % wider
starving PMOS to pull x up sooner, and the stages bench, which times tap 8's pulse at the window
bottom only, passed it. Hand runs of the stages deck at the window top (0.62 VDD) then gave tap 8 a
low time of 29.6 % of T at slow, band 3, and 16.7 % at fast, band 7 (603 MHz), against 34.8 % or
more for the stage of range attempt 4 at the same points. None of the three was kept, and a
restoring stage that gives the taps the pin's edge remains the fix.

### Band 0 at slow with placed tap wires

With 15 fF of wire on each tap, band 0 reached only 652.2 MHz at slow at the window top, against
the 720 MHz that leaves 600 MHz after extraction. Hand runs of band 0 at slow and band 7 at fast,
one size changed at a time, showed where the range goes. Wider starving devices alone move both
ends of the line together: 20 % wider gave 684 MHz at slow, and the same widening with wider
NMOS switches lifted band 7's bottom at fast from 268 to 316 MHz. A wider input switch (MPA 15 µm,
or 12 µm) slowed the line, because its gate loads the previous tap. The idle PMOS on `en` (MPB,
10 µm) only loaded x, and 2 µm gave 692 MHz. The series NMOS on `en` (MNB) carries no tap load,
and 15 µm gave 715 MHz, because the pull-down stack limits the current at the window top.

The attempts below were run with `signoff sim` of the line bench at slow and fast, schematic.

| attempt | change from the one before | band 0 top, slow | band 7 bottom, fast | least overlap, slow / fast | result |
|---|---|---|---|---|---|
| 1 | MPB 10 to 1 µm, MNB 5 to 15 µm, MPS1 18.5 to 20.4 µm, CX0 25 to 22 fF, CX2 115 to 136 fF | 759.7 MHz | 270.9 MHz | 21.4 / 20.7 % | range held, band choice thin |
| 2 | CX0 to 18 fF | 761.3 MHz | 274.8 MHz | 24.4 / 21.8 % | range held, currents apart at the window top |
| 3 | MNB 10 µm, MPS1 21.4 µm | 742.5 MHz | 267.6 MHz | 27.9 / 24.4 % | range held, tap 8's pulse thin at slow |
| 4 | MPS1 20.4 µm | 742.1 MHz | 267.8 MHz | 28.0 / 24.4 % | kept |

**Attempt 4 in the loop (slow, 300 MHz).** In the loop bench the resized stage locked at 0.6075 V,
low in band 3's window, where tap 8's edge is slowest and the pfd's receivers add 44 ps to it
(16 ps at the window top). The static phase error rose from 24.1 to 28.5 ps against 25 ps, while
600 MHz moved little (slow 7.9 ps). The stage was put back to its earlier sizes and band table,
and band 0's 720 MHz stays open until tap 8's edge no longer depends on the lock point.

In attempt 1 bands 0 and 1 overlapped least, and at slow the periods from 529 to 571 MHz (count
14) found no band with more than 7 % of its window to spare. A smaller CX0 fixed that. In
attempts 1 and 2 the freed pull-down outran the pull-up, which MPA still limits at the window
top: with x held at mid-supply, the pull-up was 12 % under the pull-down at tt and fast, and in a
hand run of nearly the same sizes tap 8's falling edge trailed the rising one by 8.5 % of D at
fast, band 7, window top. Attempt 3 gave back part of the pull-down, but its 21.4 µm starving PMOS
pulled up 11 % harder than the pull-down at slow, window bottom, and tap 8's high time at 40 %
duty fell to 31.4 % of T (stages bench, slow, band 7). At 20.4 µm the pull-up stays within 10 % of
the pull-down over the window at every corner, and tap 8 keeps 34.8 % or more of T at the window
bottom and top of band 7 at slow and fast (hand runs of the stages deck).

### Band capacitors at 125 °C

The binary band capacitors of 25, 55 and 115 fF were sized at the three corners, where fast
transistors are always at −40 °C. Line bench runs at every crossing of 1.14 and 1.26 V with −40 and
125 °C for tt, ss and ff (schematic, hand runs) found two misses. With ff at 125 °C and 1.26 V the
least overlap was 5.26 % and band 7 reached down only to 300.92 MHz. With ff at 125 °C and 1.14 V
the overlap was 8.14 %, and with tt at 125 °C it was 10.40 % (1.26 V) and 14.92 % (1.14 V). In a
closed-loop run of the whole analog top at ff, 125 °C, 1.26 V and 300 MHz, vctrl settled at 0.5660 V,
below railc's V_lo of 0.5670 V, so `lo` stepped band 7 past the rail. The loop path alone (railhold
bench, before the change) settled 1.7 mV above V_lo and raised no flag.

The window bottom (0.45 VDD) lies below the starving NMOS's zero-temperature-coefficient point and
the top (0.62 VDD) above it. From −40 to 125 °C (ff, 1.26 V, x held at mid-supply) the pull-down
current rose from 373 to 411 µA at the bottom and fell from 888 to 696 µA at the top, so the stage
tuned only 1.28 times across the window in band 0 and 1.50 times in band 7. About 0.46 ns of band
0's 1.06 ns does not tune at all, which makes the low bands the narrowest. Binary steps repeat the
smallest step between bands 0 and 1, 2 and 3, 4 and 5, and 6 and 7, and the first step alone was
1.27 times. A straight-line fit of delay against band capacitance, made from the twelve crossings'
band tables, showed that no three binary capacitors hold 15 % between bands 0 and 1, 1 and 2, and 3
and 4 and still put band 7 below about 400 MHz there.

The band code is now decoded once in `dline` (`dl_band`, three bits to seven thermometer lines),
and each stage switches seven capacitors of 10, 14, 19.4, 27.1, 37.8, 52.6 and 73.3 fF, each step
about 1.39 times the last. The steps were fitted from the same band tables for equal overlaps at ff,
125 °C, 1.26 V. The first cut kept the 0.3 µm idle-plate PMOS and single-finger switches, which
added 5 fF on x (AC at x, tt) and cut band 0 at slow from 652 to 612 MHz. The idle plate follows x
through its own capacitor, so its PMOS only sets the plate's DC level and can be minimum width
(0.15 µm), and switches from 0.7 µm take two fingers, which halves their drain junction. Node x then
carries 0.9 fF more than with the binary capacitors, and band 0 reaches 644.27 MHz at slow.

With the new line every crossing overlaps by 17.49 % or more (ff, 125 °C, 1.26 V) and band 7
reaches 260.06 MHz there (line bench, schematic, hand runs and the CI run of commit 784bb2e). In
the rail hold run of that CI run band 7 settles at 300 MHz with vctrl 48.2 mV above V_lo. The band thresholds were fitted again from the
line and detector benches at every crossing (16, 18, 20, 24, 28, 33, 40), which leaves 3.3 % or more
of the window to spare at every crossing (ff, 125 °C, 1.26 V, 538.5 MHz in band 4 is the closest),
and 5.0 % or more at tt, slow and fast if the count is one off (fit of the hand runs' band tables
and detector timings). A first fit put band 5's
threshold at 27, where 600 MHz at fast reads 26 in the detector run and 27 in the ten-cycle run, so
count_errors read 1 there (loop bench, hand run); 28 keeps both counts in band 4. Band 7 now holds 23 % more
capacitance, so its edges are slower and stage 1's lead grew from 14.4 / 21.2 / 9.9 ps to 16.8 /
25.6 / 11.4 ps at tt / slow / fast (stages bench, pending). At slow, 300 MHz the count now picks
band 4, where the loop settles low in the window with tap 8's edge slow, and the static phase
error rose from 23.33 to 24.18 ps against 25 ps (loop bench, CI runs of commits 559f9f5 and
784bb2e).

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

**Net up charge at zero phase error (every corner).** With both pfd inputs fed the same
restored-tap edge, the first cut pumped 13.7 ps of phase at tt, 19.3 ps at slow and 11.8 ps at fast
(pfd bench, worst over the vctrl window). The idle up switch broke about 25 ps before the main one
made (tt), so `su` rose toward VDD and then emptied into vctrl. The outputs now come from a short
inverter chain behind each transmission gate, so that each main switch makes first and breaks last
and both main windows are two gate delays longer than the state pulse.

**Skewed output inverters (slow).** Making both pairs make before they break with a weak rise on
`up` and a weak fall on `dnb` gave 7.7 ps at tt but 33.8 ps at slow, where the 0.3 µm pull-up no
longer turned the idle switch fully off. A 0.2 µm change in one driver moved the result by up to
15 ps, so the skew was dropped.

**Cross-coupled output gates (tt).** NOR and NAND pairs that fix the order of the edges added two
gate delays to a state pulse of about 150 ps, and the idle up gate never rose (−150 ps at tt).

**Idle buffer offset across the window (tt).** The one-stage follower held vx from 4 mV above to
9 mV below vctrl across the window, and with the new outputs the zero-error charge spread over
12 ps of the window. With vx forced to vctrl the spread was 2.8 ps. Longer or wider devices in the
follower left the slope at 50 to 75 mV/V. A second stage, whose PMOS has twice the width and
current of the mirror diode, holds the offset flat (−1.5 to −1.7 mV at tt, −2.3 to −3.1 mV at slow).

**Wide steering switches (tt, slow).** With the buffer fixed, 2 µm and 1 µm steering switches still
tilted the zero-error charge by 4.6 ps over the window at tt. Switches of a quarter of that width
cut the tilt to 0.35 ps, which leaves the difference between corners (about 4 ps between tt and
slow) as the largest term.

**Faster reset against the zero-error charge (slow).** Reset NOR PMOS of 4.2 µm gave a 145 ps reset
at slow with no dead zone, but moved the zero-error charge from 1.1 to 4.7 ps. With 4.8 µm and
4.2 µm reset pull-ups the reset fell to 116 ps, with a 50 ps dead zone and 38 ps of zero-error
charge. The reset sizes are unchanged.

**Planted fault on the down pair (pump fault, tt, slow, fast).** The first planted break-before-make
tied both inputs of the down NAND to `Dpg`. It failed pfd_zero_charge by a wide margin (73 ps at tt,
102 at slow, 56 at fast), but timing runs showed that the down pair still made before it broke,
because `dnb` had shrunk to an 18 ps pulse. The patch's own header would have been false, so it was
dropped for one that drives the idle up switch's inverter from `Upg`, which turns the idle switch
off 67 to 124 ps before the main one turns on.

**Floating rppd body (tt).** The rppd body became a floating node inside the bias cell, and the
operating point of a larger deck failed. The body is tied to VSS.

**Bias current three times high (tt).** A 9 µm rppd gave 30 µA. It is now 24 µm long.

**Pump current that follows the line, no floor (fast, slow).** The pump's unit came from a 1/1 µm
NMOS replica at vctrl whose source is held where a second replica at vpre carries 0.7 of a bias
unit. The pump ran 8.1 to 47.3 µA at fast and 7.4 to 22.9 µA at slow across the window (cp
bench), and the model bench gave 11.94 to 19.60 MHz at fast, against 7.60 to 150 MHz before.
The pump's net charge at zero error does not scale with its current, though. It went from −36 aC
at 7.3 µA to +53 aC at 22.8 µA at slow, so pfd_zero_charge read 4.96 ps (pfdzero bench, slow),
and from −52 aC at 5.7 µA to +4 aC at 30 µA at tt, −9.1 ps at the window bottom (pfdzero's rigs
at 0.45 and 0.62 of vdd, hand run). Holding vx at vctrl with an ideal source, or driving MPup and
MNdn without their pass gates, moved the charge by 10 aC at most (hand runs, tt). Read as phase, the
charge is about A − B/Icp with B of 45 to 80 aC and A of 1.7 ps (fast) to 6 ps (slow), so the row
needs about 14 µA or more at the bottom at tt and at most about 27 µA at the top at slow. The
bandwidth row at 300 MHz asks for at most about 16 µA at the bottom at tt and 15 µA at fast,
while a current taken from the bias unit is 1.5 times higher at fast than at tt. The present pfd
and pump switching therefore leave no current law that meets both rows at every corner, and the
net zero-error charge has to become flat in the pump current first.

**Fixed bias for the pump's amplifiers (slow).** With that pump, the replica amplifier's tail and
the idle buffer stayed on the fixed bias unit. The replica pair then ran far off balance at the
window ends, and the zero-error charge grew to −74 and +212 aC (−9.9 and +9.5 ps, hand run).
Both now run from the pump's own unit, so their currents follow Icp.

**Floor of one replica (tt).** A third replica at vpre into the pump's diode, as wide as the
vpre replica, with 0.6 µm replicas, set a floor of half the vpre current. The pump then ran
13.3 µA at the bottom at tt and the zero-error charge read −3.36 ps there (hand run). The floor
is now 1.5 times the vpre replica and the diode 1.8 pump units wide, which gives 16.2 to 28.9 µA
at tt and 16.1 to 23.5 µA at slow (cp bench) and 2.23 ps at tt and 2.50 ps at slow (pfdzero
bench). With that floor the bandwidth reads 7.21 to 29.42 MHz at tt, 5.88 to 22.01 MHz at slow and
11.53 to 83.15 MHz at fast (model bench), so bandwidth_high still misses at fast.

### pfd receivers

The receiver must add the same delay to the pin's edge (the stated driver, 73 ps from 20 to 80 %
at slow) as to tap 8's slower edge (300 ps). The present ref_pfd, a 0.6/0.3 µm inverter into
2/1 µm, adds 82.3 ps more to the 300 ps edge at tt, 77.5 ps at slow and 78.1 ps at fast (receivers
bench, schematic), and the receiver_edge row stays open.

**Bench load.** The first cut of the receivers bench loaded each input with a free 10/5 µm
inverter for the next stage. Its output swung fast, and its Miller charge stalled the tap edge just
above half supply, which added 2 to 10 ps to the shipped receiver's skew. The bench now loads each
input with a real dl_stage at band 7 and the window middle, which gives the pin the 73 ps edge of
the review runs at slow. Its first cut also ran the pin at a shorter period than the tap, so a receiver with
slow internal nodes started each edge from a different state. Both edges now have the same period
and duty.

**Receiver circuits.** None of the circuits below replaced the cell. They were hand runs with the
bench's drivers and loads (tap edge 255 to 299 ps, no pfd input on the outputs), schematic.

| attempt | rising-edge skew, tt / slow / fast | static current | cause |
|---|---|---|---|
| first inverter skewed low, 0.3/0.6 µm into 2/1 µm | 59.5 / 62.1 / 51.8 ps | none | the pull-down current still grows with the input's overdrive, so a slow edge waits for it whatever the threshold |
| the same, 0.15/1.0 µm | 46.0 / 48.6 / 38.3 ps | none | as above |
| NMOS pair against a VDD/2 rhigh divider, mirror load, tail gate on the reference | 33.9 / 30.6 / 36.4 ps (output on the input side: 44.4 / 44.2 / 44.6 ps) | 1 to 61 µA | the tail sits in triode, so the pair is pseudo-differential and trips well above half supply |
| tail mirrored from a resistor-fed diode, output on the input side, three inverters | 49.9 / 51.7 / 46.1 ps | 32 to 81 µA | at slow, half supply (0.57 V) leaves the pair's common source about 30 mV above ground, so the tail never saturates |
| self-biased complementary pair on the input and on VDD/2 | 60.5 / 63.2 / 53.6 ps | 5 to 12 µA | its bias node moves by about 140 mV during the edge and drags the threshold with it |
| CMOS Schmitt trigger | 95.2 / 92.4 / 93.9 ps | none | its rising trip point sits above half supply, set by device ratios |
| diode-loaded pair with 10 kΩ across its outputs, then a mirror-loaded pair and inverters | 15.7 / 13.1 / 23.4 ps (falling −26.8 / −22.0 / −23.8 ps) | 36 to 74 µA | its static threshold is within 11 mV of half supply (DC sweep), yet it trips as if about 50 mV high during an edge, so rise and fall skews take opposite signs |
| the same with twice the bias current | 21.9 / 15.7 / 28.1 ps | 48 to 118 µA | current does not buy the offset back |
| the same with NMOS cascodes and rppd loads | 24.2 / 26.7 / 22.4 ps | 43 to 78 µA | the off side's cascode node rises toward VDD − Vth, and the input must first discharge it |
| the same with a self-biased complementary second stage | 13.7 / 12.8 / 20.8 ps | 29 to 59 µA | the same offset; a reference at 0.467 VDD gave 10.4 / 10.3 / 17.1 ps |
| the same first stage with PMOS inputs | −46.9 / −44.0 / −38.1 ps (falling +4.2 / +6.0 / +8.8 ps) | 28 to 57 µA | the error moves to the rising edge with the opposite sign |
| the mirror-loaded form with its reference at 0.455 VDD | −1.7 / −4.0 / +4.2 ps | 29 to 54 µA | meets the rising-edge limit, but the output falls 0.75 to 1.28 ns after the input against a 0.30 to 0.59 ns rise, so at 600 MHz and 60 % duty it would stay high through tap 8's 667 ps low time; the lower reference hides the offset rather than removing it |
| the NMOS form and its PMOS copy in parallel, both second stages into one output node | +2.0 / −1.5 / +11.6 ps (falling −11.5 / −11.3 / −4.4 ps); with 1 µm inputs +2.6 / −0.7 / +12.5 ps | 69 to 124 µA | meets the limit with rise and fall delays within 0.13 ns of each other, but at 60 % of the current the skew moves to −28 / −24 / −16 ps, so it rests on the bias; nine receivers would draw about 0.8 mA at tt, and 4 µm of input gate (2 µm with 1 µm inputs) against today's 0.9 µm costs line range |
| the same at half the widths and current (bias resistors 34 and 40 µm, 1 µm inputs) | receivers bench: 0.47 ps at tt, 5.3 ps at slow; hand run at fast +6.1 ps | 36 to 68 µA | its rise delay grew to 0.54 ns at tt and 0.80 ns at slow, because z slews slowly from its rail; in the startpfd bench at slow the first 0.67 ns reference pulse reached refd only after ref had fallen, and the run ended early after a convergence failure, leaving start_pairing without a value, so the cell was put back |
| an NMOS and a PMOS pair (0.5 µm inputs) with mirror loads into one node z, then two inverters | 67.9 ps at tt, 61.4 ps at slow (falling 57.0 / 50.3 ps) | 116 to 159 µA | z swings from rail to rail, so it integrates the pairs' current, and a slow input takes longer to steer them |
| two complementary pairs in series against VDD/2, each into shorted-inverter loads (0.15/0.3 µm, L 0.5 µm), then two inverters | 23.4 ps at tt, 25.6 ps at slow (falling 46.8 / 44.1 ps), rise delay 0.33 / 0.40 ns, fall 70 ps shorter | 72 to 98 µA | with the input at either rail, the pair whose input device is off has its tail in triode (common source about 20 mV from the rail, slow), so the pairs are pseudo-differential; the second stage swings only 0.31 to 0.76 V, which leaves the first inverter slow. Loads at L 0.13 µm gave 31.5 ps at slow, and two thirds of the bias 24.6 ps at 0.51 ns |
| the NMOS form and its PMOS copy rebuilt from the rows above (0.5 µm inputs, PMOS and NMOS diode loads with 10 kΩ across, mirror-loaded second pairs into z, tails mirrored from a 31 kΩ rppd-fed diode) | −15.2 ps at tt, −13.0 ps at slow (falling −8.7 / −12.4 ps), rise delay 0.50 / 0.61 ns | 93 to 112 µA | at slow a 0.5/0.13 µm device at half supply can't carry a 30 µA tail alone, so with the input at either rail one of the two tails sits in triode (18 mV above ground, 16 mV below VDD) and z slews between 0.33 and 0.89 V only |
| the same with the bias rppd at 0.5 by 120 µm, first-stage tails at one and second-stage tails at four times the bias diode, and 2 µm second pairs | +1.9 / −1.2 / +6.5 ps (falling −15.0 / −18.7 / −8.0 ps), rise delay 0.51 / 0.64 / 0.39 ns, fall 44 to 57 ps later; bias resistors of 100 and 150 µm (about ±20 % current) give +2.6 and −6.7 ps at slow, +10.0 and +1.6 ps at fast | 106 / 90 / 135 µA | the first stage now gives only 40 mV across its outputs, so z crawls from 0.40 to 0.80 V and the delay stays far above 0.4 ns; 20 kΩ across and half-width diodes (−3.8 ps, 0.60 ns), twice the first-stage tails (−10.3 ps, 0.60 ns) or 1 µm inputs (−12.9 ps, 0.76 ns) did not shorten it |
| the same with its first inverter skewed to trip lower (0.3/0.6 and 0.3/1.0 µm) | +1.1 and +1.3 ps at slow (falling −20.0 / −20.2 ps), rise delay 0.46 and 0.40 ns, fall delay 1.05 and 1.21 ns | 90 µA at slow | the rise gains what the fall loses, because z still needs about 450 ps to cross from 0.40 to 0.80 V at slow |

The complementary form is the best lead (its netlist is kept in doc/attempts/ref_pfd_complementary.spice),
and its skew stays within 12 ps over ±20 % of the bias. Its
second stage must still slew z within about 150 ps at slow (so it passes tap 8's shortest pulses and
keeps the start pairing) before it can replace the cell and the line, stages, startpfd, pfd and loop
benches are rerun. The current is affordable: the DLL draws 4.56 mW at tt, 600 MHz (loop bench)
against 10 mW, so nine receivers can take about 1 mW, or 90 µA each at tt.

At slow, the 0.57 V half supply leaves a 0.5/0.13 µm input pair so little overdrive that either its
tail current stays small, which starves the stage that drives z, or the tail falls into triode.
Wider input devices would restore the headroom but load every tap.

**Resistively loaded stages.** A second set of hand runs tried to keep the first stage linear with
rhigh loads, with the present bench (pfd input on each output, tap edge 299 to 301 ps), schematic. A
dash marks a corner that was not run. The first-stage figure is the gap between the two receivers'
differential zero crossings after the first stage, at slow.

| attempt | rising-edge skew, tt / slow / fast | first stage alone | static current | fall against rise delay, slow | cause |
|---|---|---|---|---|---|
| NMOS pair against a VDD/2 rhigh divider, rppd tail resistor, 15 kΩ loads, mirror-loaded second pair, two inverters | 44.3 / 46.0 / – ps | 14.6 ps | 68 to 101 µA | 384 against 227 ps | the tail resistor lets the input side draw more current as the common source follows the input, and the slow mirror output adds 23 ps |
| the same with a tail mirrored from a resistor-fed diode, 0.5 µm inputs, 60 kΩ loads | – / 41.8 / – ps (47.0 with 5 fF more on each load) | 43.0 ps | 20 to 27 µA | 1.23 against 0.51 ns | the common source sits at 59 mV at slow (DC sweep), so the tail is in triode, and after the switch the input side falls 0.66 V while the reference side rises 0.25 V |
| 1 µm inputs, 4/0.5 µm tail, 18 kΩ loads | 39.5 / 35.4 / 40.3 ps (slow 34.7 at twice the current and half the load, first stage 8.1 ps, 40 to 103 µA) | 16.9 ps (22.0 at tt, 24.4 at fast) | 30 to 64 µA | 846 against 333 ps | the first stage's time constant (about 50 to 80 ps) lies between the pin's passage through the pair's linear range (about 10 ps) and the tap's (about 45 ps), so the pin sees a step response and the tap a ramp response |
| the same with 2 µm inputs and an 8/0.26 µm tail (common source 85 mV at slow) | – / 37.6 / – ps (36.6 with half the load) | 19.7 ps | 37 to 71 µA | 707 against 298 ps | as above; the wider pair only adds input capacitance |
| the same with 6 fF more on each first-stage output | – / 51.7 / – ps | – | 37 to 65 µA | 885 against 331 ps | a slower first stage integrates more of the tail current that grows by 2 to 3 times as the common source rises |
| a 16/0.26 µm tail in four fingers and 8 fF on each load, so that the first stage integrates | – / 56.0 / – ps (58.8 with a 10 µA tail and 40 kΩ loads) | 44.7 ps | 33 to 79 µA | 960 against 381 ps | the tail sits at 21 to 113 mV, the input side's current grows by about half after the switch, and the reference side recovers with the loads' time constant of about 240 ps |
| 0.35 fF from the input to the reference-side output, to cancel the input's gate-drain charge | – / 41.5 / – ps | – | 30 to 47 µA | 836 against 322 ps | the cancelled charge had delayed the pin's edge more than the tap's; 0.5 fF to the input-side output also added 1.6 ps to the first stage |
| a dummy pair (gate on the input, drain on the reference side, tail three times longer) to make the common source's charge common mode | DC sweep only | – | 35 to 58 µA | – | at slow the main tail, in triode, carried about what the dummy tail carried, so the first-stage outputs stayed within 4 mV of each other; with a longer dummy tail they were 32 to 41 mV apart before the switch and 81 to 98 mV after it, and 0.5 and 1 µm main tails still left twice the swing after the switch |
| NMOS source followers on the input and the reference into a PMOS pair (0.49 V across its tail at slow), loads to ground, PMOS second pair with NMOS mirror, two inverters | – / 32.3 / – ps (34.8 with 4 µm inputs, 31.0 with 4 µm inputs and 5 fF more per load, 49.1 at twice the current) | 18.5 ps | 48 to 75 µA | 621 against 867 ps | the reference follower sits about 60 mV above ground at slow, so the pair never switches fully before the crossing, and it switches fully only 250 mV after it, which the tap takes 150 ps to cover |
| three stages: NMOS pair (8/0.5 µm tail, about 9 kΩ loads), NMOS pair at about 0.95 V common mode, mirror-loaded converter, two inverters | 19.7 / 21.6 / 19.5 ps (slow 28.0 with smaller second-stage loads) | 9.9 ps (12.7 at tt, 13.8 at fast) | 64 to 259 µA | 431 against 317 ps | each stage adds 5 to 10 ps, and the current that makes the first stage fast is four times the budget |
| the same with a third of the bias current and about 27 kΩ and 45 kΩ loads | 22.4 / 18.1 / 24.5 ps | 25.1 ps (29.9 at tt, 31.9 at fast) | 39 to 126 µA | 567 against 419 ps | the later stages take back 7 ps of the first stage's 25, but the first stage's window problem stays |

At slow an NMOS input at half supply needs about 0.50 V of gate-source voltage for 10 µA in 2 µm
(PMOS 0.54 V), so a pair on the input left 34 to 127 mV for its tail at slow and the tail is in
triode at the balance point. A first stage then needs a time constant well under the pin's 10 ps
window to stay linear, or one well over the tap's 45 ps window with a steady tail current to act
as a clean integrator, and 60 µA buys neither. No attempt in this table held the fall delay within 100 ps of the
rise delay at slow (114 to 720 ps apart).

A receiver that holds the limit must not let its first stage saturate (the off side drifts far
from the balance point and takes a slope-dependent charge to recover), must remove the dynamic
offset at its source rather than trim the reference, and must keep its fall delay within about
100 ps of its rise.

**Inverter chains, taken apart stage by stage.** Two more hand runs of the receivers deck at slow
timed each stage's output. A taper of four inverters (0.6/0.3, 0.3/0.15, 1/0.5 and 2/1 µm) gave
58.1 ps (fall 44.7 ps), of which the first inverter alone gave 45.7 ps; with the first inverter at
0.45/0.45 µm it gave 46.5 ps (first inverter 32.8 ps), and at 0.3/0.6 µm 36.0 ps with the fall at
67.9 ps. Moving the threshold trades rise against fall, and about 50 ps common to both stays: it is
the time a slow input needs to drive the first output through half supply. Two inverters each
loaded by a gate-drain-shorted inverter (0.3/0.15 µm), then 0.6/0.3 and 2/1 µm inverters, cut the
first stage's share to 18.4 ps at 59 µA, but the whole chain still gave 52.5 ps (fall 47.2 ps),
because a gain of about 2 a stage passes the slope ratio on to the first full-swing inverter. With
about 3.5 fF on each node, a loaded stage's time constant is 40 ps or more at slow, and each such
stage adds up to a third of it between a step and a ramp.

These runs point away from the receiver: if every restored tap edge were as sharp as the pin's, both
receivers would see one edge shape, and stage 1 would time like the others. The present restoring
inverter (6/3 µm into about 60 fF) follows node x, whose slope the band capacitors set, so a sharper
tap needs gain after x, which costs range at slow and changes the stage's polarity.

### Lock detector

The window flops take the outputs of two copies of the pfd receivers, on the pin and tap 8, and
must set at 25 to 55 ps from the point where the pfd's fb and refd rise together, at every corner.
The runs below are hand runs of the lockdet deck on schematic, 600 MHz unless stated.

**Detector on the pfd receivers' own outputs (loop bench step run, slow, 300 MHz).** With the
detector's four input inverters (0.6/0.3 µm) on refd and fb, the static error grew from 24.25 to
36.61 ps, because the pfd then settled with fb 12.6 ps ahead of refd. The fb receiver follows tap
8's slow edge, so its output slows more under the same load than refd's does. One buffer of a
minimum inverter into 1.2/0.6 µm on each output still gave 25.38 ps (fb 1.35 ps ahead), and
0.15/0.15 µm into 0.8/0.4 µm gave 25.12 ps (1.09 ps ahead). The detector now has its own copies of
the receivers on the pin and tap 8, and the pin dummy is 0.6/0.3 µm smaller to keep the pin's load,
which gave 24.92 ps in the same run (the deck without a detector gave 25.47 ps).

**TSPC window flops (tt).** Two flops of the tspc leaf, clocked by one receiver and sampling the
other through two inverters, gave a symmetric window of ±20 ps with no delay caps and ±95 ps with
4 fF. A TSPC flop does not regenerate, so within about 15 ps of its edge the output sat between
the rails for the whole cycle and the flag flickered from step to step. The window flops are now
master-slave transmission-gate flops with keepers.

**Transmission-gate flops on the data buffers (tt).** Clocked from the same buffer pair that
drives the other flop's data, the flops gave a window of ±75 ps, because the master's gate closes
early in the rising clock edge. Two more stages in the clock path gave −25 ps, so both flags were
set together near zero. Each flop now has its own clock buffer pair on its receiver, slowed by
caps.

**Window set by gate delays alone (slow, fast).** With the clock caps alone setting it, the window
followed the gate delay: 37 ps at tt, 50 ps at slow and 26 ps at fast, a spread that 25 to 55 ps
can't hold. A 6.5 µm rppd and 4 fF on each flop's data input now set most of the window, and the
clock caps take up the flop's own setup, which gave 33 to 50 ps at every corner (lockdet bench).

**Separate master clock and stronger keepers (slow).** At slow the window's centre moves by about
10 ps between 40 and 60 % duty (early 26 against 37 ps with an earlier sizing). A master clock two
stages behind the slave's, keepers of 0.3/0.6 µm and 0.6/1.2 µm, and two inverters after the RC
did not remove the move, and the stronger keepers made the late flag flicker. They were dropped.
The move is not understood; the window is centred so that both duties stay inside the limits.

**Edge count clocked from the pin (slow).** With the period check's counter clocked from the
pin's own buffer, it counted edge n+2 at D = 1.5T, because tap 8 reaches fb through its receiver
about 0.25 ns later than the pin reaches the counter, so harm rose from cycle 2 at 600 MHz, 60 %
duty (lockdet bench, harm_false = 1). The counter is now clocked from refd's buffer, so both sides
of the count pass through a pfd receiver.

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

**Trim code skew (all corners).** One latch per bit can't stop bits skewed by ±100 ps from
straddling its closing edge, so an edge moved by up to 70 ps at slow (41 ps at tt, 30 ps at fast).
The cell now has a `load` input, synchronised to the phase's falling edge, and its code latches open
only while the synchronised load is high, when the logic holds the code still.

**Slow code register (tt).** The first register with `load` used master-slave flops behind a clock
gate that the second synchroniser flop opened. The bank switched 660 to 790 ps after the phase fell,
against an 833 ps low half, so the first rising edge after each load moved 2.75 ps beyond the two
codes' delays. The second synchroniser stage is now a latch, so the gate opens on the falling edge
itself, the code sits in latches, and each NMOS bank driver takes the latch node directly. The bank
now switches 205 to 360 ps after the phase falls at tt.

**qed decisions (all corners).** The qed gave wrong signs in 7 of 16 decisions at tt (8 at slow and
fast) with 12.6 mV between the averages. The StrongARM's SR latch loaded one side by its state, which
gave about ±8 mV of hysteresis against a 7 mV signal, so q stuck and qsign followed chop. The bench
also read qsign after the next control change. The latch is now driven through two equal inverters,
the comparator has an offset trim and a `cal` path, and the bench reads each decision at the clock
edge that changes the controls.

**Offset trim step (tt, fast).** One minimum MOS capacitor on an integrating node moved the offset by
1.1 mV. The 32-unit bit, driven by a minimum inverter, came out about 2 units short, so code 31
tripped above code 32. Each bit driver now scales with its capacitors, and 96 fixed units on each
integrating node bring the step to 0.47 mV at fast, the largest of the corners. Six bits of at most
0.5 mV cannot span ±16 mV, so the range is about ±15 mV at fast and less at slow.

**Spacing gate mismatch (tt, open).** With phase 1 set 5 ps late, the gates' mean levels gave the
0-90 spacing only 0.5 ps longer than the 180-270 and 270-0 spacings, and the 90-180 spacing 5.0 ps
shorter. The toggles' outputs rise in 289 ps and fall in 464 ps (tt), so each gate's low time
alternates between two values (347 and 595 ps for the 0-90 gate), and the one gate wired as XOR
(0-90) rises 3.75 ps earlier on average than the three wired as XNOR. Calibration and chopping do
not remove it, so phase 1 at +1.5 ps is expected to read as early. Toggles with equal rise and fall
delays are the likely fix. This is on the pending list.

## Controller and co-simulation

**d_cosim port width.** A 38-bit output port hung ngspice, and inputs above bit 31 read as 0 or folded
onto bit i mod 32. Every co-simulated port is now at most 32 bits wide.

**Yosys top lost.** `read_slang rtl/*.sv` took the co-simulation wrapper as top. The top is named
with `--top flaquad_ctrl`.

**Band thresholds.** The first thresholds were spread evenly over counts 11 to 55. They were refitted
from the line and detector benches at every corner, so that the chosen band holds the period near the
middle of its window. When the stage was resized for band 0's range at slow, the old table left
tt, 410 to 426 MHz with only 5.1 % of band 4's window to spare. The new table (15, 20, 24, 28, 31,
36 and 40) leaves 8.9 % or more at every corner for the count the detector gives, and 3.2 % if the
count is one off. It keeps the band that the duty bench and the controller's benches expect for
each of their counts, which costs 0.3 % against the best table for the line alone (9.2 %, with
count 19 in band 2). The table was fitted again for the thermometer bands (Band capacitors at 125 °C).

**Function return in the vote.** The flow's `read_verilog -sv` stopped at the `return` in the vote's
counting function (Design review of the plan, R24). The function now assigns its result to its own name,
and the RTL reads in both Yosys front ends.

**Two wrong neighbours at a run edge (logic bench).** With q15 and q16 both forced low on a word that
rises at q14 and falls at q28, the neighbour vote also removed the lone q14, so the count stayed 28
and the case showed nothing. A pair of wrong flops next to the rising edge only moves that edge,
which the encoder does not count. The bench's control case forces q20 and q21 low instead, which cuts
the run and gives count 20.

**One band a step from a far start band (phase model, slow, 600 MHz).** Each flag stepped the band
by one, and every step held the preset for 12 clk8 cycles before the next flag could trip, about
120 reference cycles a step. Started in every band at vpre and at both window ends, the model took
623 cycles to lock from band 4 at vpre, did not lock within 800 cycles from band 5 at V_hi, and
settled ten starts in bands 3 to 7 at three or four periods with lock high, where taps 3 and 5
read alike. The first flag after a band choice now re-picks the count's band, which costs one
preset and needs no second preset level, and lockdet's period check flags a start whose first
tap 8 edge comes more than one reference edge after the admitted edge.

**Trim hold that refused the second turn (logic bench).** The first hold refused the second turn
between a pair of codes and kept the code the phase had. In the walk with skews +5, −3 and +2 ps,
phase 3 stepped from 32 to 30, turned back to 31 while phase 2 overshot to 36, and was then held at
31, 1 ps late, with every later visit decisive. The second turn is now taken and the phase holds
after it, because that turn rests on the neighbours' later codes. The walk ends at 27, 35 and 30
again, and a skew between codes holds on the lower code of the pair.

**A skew step back through a held pair (logic bench, open).** Phase 1 held at 26 after a skew of
5.5 ps, and the skew then moved to 2.5 ps. Phase 1 must go up through 27, which is the turn the
hold refuses, so it stays 3.5 ps early and phases 2 and 3 walk to 29 and 30 instead. At the held
code a sign-only decision reads the same for a skew between the two codes and for a drift past the
other one, so the phase follows only after a restart of the trim loop. The case stays in the bench
as a miss.

## Loop

**Operating point of the whole deck (tt).** The operating point of the whole loop failed after
gmin and source stepping. The loop run now starts from zero with `uic` and ramps the supply over
2 ns, as the chip powers up.

**Run time (tt).** The loop deck took about 9 s a reference cycle, because ngspice cuts the
truncation tolerance to 1 for XSPICE devices. Setting `xtrtol` back to 7 and saving only the measured
vectors brought it to about 6 s a cycle.

**Two-run loop check.** The settling run and the ten-cycle transistor runs were first built on a
side branch and run by hand at each corner and frequency. Five things went wrong there.

- Each behavioural stage was a slew-limited follower whose current the input's crossing of half
  supply switched on. At 50 steps a cycle the fitted line missed the transistor line by up to 40 ps
  from edge to edge, because the trapezoidal rule placed each ramp's start anywhere inside a step
  and the node's 10 fF charge sat below ngspice's charge tolerance, so no step was refused. A 1 pF
  node and a current that turns on over the whole input edge brought the miss under 4 ps at 100
  steps a cycle. At 50 steps a cycle the fit still misses by 10 to 12 ps and does not converge
  (tt, 600 MHz), so the behavioural runs stay at 100.
- The loop path (448 transistors, 158 of them in railc) has no operating point that ngspice finds,
  and a start from zero with `.ic` on vctrl lost 90 mV at once, because every kit MOSFET's inner
  gate node starts at 0 V and takes its charge from the node it hangs on. A preset run of 120 ns
  at T/10, whose last node values start the settling run, cured it. The reference is held low in
  the preset run, which cut it from 105 to about 30 CPU-seconds.
- The whole core's ten-cycle run from zero picked up junk pulses from the line's uninitialised
  stages. From the operating point instead (it converges with the controller's outputs held by
  sources) the run is clean.
- Cases aimed 20 ps either side of the settled point could not show the sign, because a static
  error near the limit puts both on one side of the pin.
- The behavioural line matched tap 8's crossings of half supply, not what the pfd's receivers
  make of its edge. At slow, 300 MHz the settling run held tap 8 at −38.8 ps, where the whole run
  settles at about −24 ps.

**Receivers in the fit.** The receivers add 5 to 12 ps to the line's delay at tt, band 1, and 18 to
53 ps at slow, band 3 (300 MHz), because tap 8's edge is slower than the pin's. The behavioural
stages are now trimmed until refd to fb matches the transistor line, and the settling run reads the
pin as fb − refd less the transistors' receiver skew at its vctrl. At slow, 300 MHz it then settles
at −23.7 ps, against −24.1 ps from the step run on transistors. The first trims of that fit diverged
(1.2 ns off), because the receivers missed the first short pulse of taps that start from an
operating point, and that step was read a period off. The fit now holds its first vctrl point
twice and drops the first hold.

**Static error from the ten-cycle cases.** The zero crossing of the two cases' correction against
their error gave 4.8 ps at tt, 600 MHz (through the two cases' means) or 0.5 to 5.2 ps (through
every cycle), where the loop on transistors settles at −6 to −8 ps. A single cycle's correction
scatters by several ps, because railc's comparator kicks vctrl once in eight cycles and the first
cycles carry the start. The step run settles for 20 and more cycles, so spe_ps is now the mean of
|tap 8 − ref| over its last 16 cycles, which is the row's own definition. One ten-cycle run of every
block stays, at 600 MHz only, for power, the detector's count and the sign of the first correction.

**Power after the detector turns off.** With the detector on for the first five cycles of the
ten-cycle run, the supply current fell over more than three cycles once it was switched off
(6.0, 5.2, 5.2, 5.0 mW a cycle at tt), so power read 5.10 mW against 4.62 mW from a run with the
detector off throughout. The detector now comes on at cycle 6, after the power cycles 3 to 6, and
its count is read in the last two cycles.

**Settling run of 70 cycles (slow, 600 MHz).** Cut from 90 to 70 cycles with 16 locked cycles to
judge, the settling run at slow, 600 MHz locked at cycle 56 after run and gave no lock count. It
runs 85 cycles, and locked 56 cycles after run in the CI run of commit 7d18b71 (172 from enable).

**Step run length.** The step run on the loop path took 8.8 CPU-minutes for 80 cycles after the
step at T/100 (tt, 600 MHz), and 6.0 at T/50, which moved the settled error by 0.2 ps. With the
settling run and the ten-cycle run the bench would exceed 20 CPU-minutes, so the step run holds 40
cycles after the step, at T/50. The response after the step has died away by cycle 20 at every
corner run so far.

**Model against transistors on the step.** The model started in lock, while the transistors had
not settled after the run's start (+0.7 ps before the step, −7 ps settled, tt, 600 MHz), which made
most of a 76 % gap. The model now starts four cycles before the step at the transistors' measured
error. The gap left is in the cycles after the step, where the transistors' kick peaks a cycle late
and higher (tt, 600 MHz: 18.8 ps against 10.1 ps, 46 % of the largest error after the first cycle).
The line's bias nodes vn and vp follow vctrl through dl_ctrl with a lag that the model's static
delay curve does not hold. A reading of the step run of the CI run of commit 3eddba4 (tt, 600 MHz) shows where the gap
comes from. The run's start kicks vctrl by +10 mV in its first cycle, so tap 8 starts 66 ps early
and is still 23 ps early when the step comes, eight cycles later. In those cycles vctrl falls by 2.0
to 2.7 mV a cycle at errors of −66 to −45 ps, which on the 1.77 pF node is 30 to 55 % more charge
than the model's pump run gives for the same error behind the receivers, while the step's own
−123 ps cycle agrees within 10 %. The error also trails vctrl: the first 2.7 mV fall (15 ps of delay
at the line's gain) moved tap 8 by 9 ps, and the rest came a cycle later. So the model converges
more slowly from the start than the transistors, and its gap at the step (−34.9 against −23.2 ps)
carries into the cycles after it. At fast, 300 MHz the loop gain is near one a cycle, and railc's kicks
show as 8-cycle errors of up to ±12 ps around the settled −23 ps.

**Step run with sixteen lead cycles and railc idle (tt, 600 MHz and slow, 300 MHz).** The step now
comes after sixteen cycles instead of eight, railc's clock is held so that its track-and-hold never
kicks vctrl (the model holds no railc), and the model starts from the transistors' error four
cycles before the step. The model then meets the transistors at the step's own cycle (−104.3
against −105.7 ps at tt, −122.5 against −122.0 ps at slow) and the settled error comes out
smooth, with no 8-cycle bumps. At slow, 300 MHz step_err_pct fell from 108.9 to 18.7 %. At tt,
600 MHz it rose from 37.5 to 44.3 %, because the largest error after the first cycle is now only
the pump's kick (14.6 ps), and the transistors' kick still peaks a cycle after the model's (14.6
against 8.1 ps at cycle 2). The model's static delay curve does not hold that lag (hand runs of the
loop bench's fit, ten-cycle and step runs).

**Line fit judged at 3 ps (fast, 300 MHz).** With a fit that had not reached 3 ps after its five
trims failing the bench, the loop bench stopped at fast, 300 MHz (band 7: 9.67, 4.76, 5.13, 6.94
and 6.75 ps after one to five trims). The CI run of commit ca87166 shows the same scatter at tt,
300 MHz (4.25 to 7.36 ps), because the check deck's step at 300 MHz (T/50, 67 ps) moves each
measured delay by a few picoseconds. The settling run now takes the closest trim, and only a line
still 10 ps or more off fails the bench.

**Detector run at T/50 (fast, 300 MHz).** The ten-cycle run's encoder read 50 at the first clk8
edge after cycle 5, where the bench's detector run had read 46, so count_errors was 1. The
detector run stepped at T/50, 67 ps at 300 MHz, longer than a cell (64 ps at fast), and at 33 ps
it reads 50 as well (the tdc bench reads 51 there). It now steps at 33 ps or less at any
frequency. The ten-cycle run at 300 MHz then took 5.4 CPU-minutes at fast, which CI's budget
does not hold, so it is made at 600 MHz only (pending list).

**Detector word at the first clk8 edge (tt, 600 MHz).** With the detector on from cycle 6 of the
ten-cycle run, its word was whole only after the capture at cycle 8, while the one clk8 edge of the
run comes after cycle 7, so the encoder read no transition there. The detector now comes on a cycle
earlier, and power is read over cycles 3 to 5 (4.72 against 4.70 mW over cycles 3 to 6).

## Verification set-up

**Stages deck's first edge too short (slow).** With the thermometer bands, band 7 at slow and the
window bottom takes about 12.2 ns, and the 16 ns first-edge run ended before tap 8 rose, so the
deck's measures failed. The run now stops at 24 ns, and its stop condition still ends it as soon as
tap 8 has risen.

**Receivers deck at fast (numerical).** With the tap loaded by a band 7 stage of the thermometer
bands, the trapezoidal run stopped at fast with a time step too small near the second pin edge. A
band 6 load or a 0.16 µm idle-plate PMOS ran, so the stop belongs to the integrator. The deck uses
gear, which gave 78.0 ps against trap's 78.1 ps on the band 6 load.

**CI over its budget (whole CI run, commit a8d21ee).** The bench cuts that kept every figure
(tdc, stages, trimlatch, the sacmp ramps) and the own rows put longest bench first brought the
whole run from 35 to 31 minutes, but only from 207 to 204.7 CPU-minutes, because the new
receivers bench adds 2.7. Two more cuts were run at every corner and dropped: a 40 ps step limit
in the stages deck saved about 10 % but moved stage1_err_ps by 0.37 ps at fast, and a 15 ps step
limit in the trimlatch deck saved 0.6 CPU-minutes a corner but moved the code step at fast by
0.14 ps.

**Detector bench cut to six cycles (whole CI run, slow).** The 600 MHz cases of the tdc bench were
cut from eight to six cycles after enable to save CPU time, and checked at tt and fast only. At slow
the detector's 9.2 ns span fills only after five and a half cycles, so no whole cycle was left for
the power figure and the bench stopped, which failed the whole CI run. The 600 MHz cases run eight
cycles again, and tdc passes at every corner.


**Comparator ramps at the default tolerance (sacmp deck, tt).** The first ramp through the qed mux
path gave trips 0.5 to 0.7 mV the wrong way round (a negative hysteresis) at ngspice's default
`reltol` of 1e-3, which lets nodes near 0.9 V settle only to about 1 mV. The same ramp gave 0.05 mV
at `reltol=1e-5`, which the sacmp and qed decks now set.

**Raised truncation tolerance in the comparator deck (sacmp, tt).** With `trtol=70` and `reltol`
kept at 1e-5, a transient took about half as many steps, and the ramp at the middle code gave the
same trips as at the usual 7. The search at −8 mV then ended at code 50, 0.41 mV from balance,
instead of 51. Through the `cal` path at code 51 the comparator decided high sixteen times at a
tolerance of 3 or 7, but alternated at 20 and 70, so a few microvolts of truncation error at the
decision were enough to turn it. At 700 the first decisions at −1 mV came out high. The deck keeps
the usual tolerance.

**Longer step limit in the comparator deck (sacmp, slow).** A step limit of a tenth of a clk8 cycle
instead of a fiftieth saved about a tenth of the steps and left the tt figures as they were. At
slow the +8 mV search then split its nine decisions at trial 12 and kept that bit on all sixteen,
so it ended at code 12 (residual 0.05 mV) instead of 11 (−0.36 mV). The deck keeps a fiftieth, so
that every search trial steps exactly as before.

**Timed stop in the calibration search (sacmp deck, tt and slow).** Each search trial was paused
with `stop when time > ...` after nine decisions. From the second trial on, ngspice ignored the stop
as a breakpoint in the past, because the paused transient had left the circuit's time beyond it.
The verdict, set with `let` after the transient, lived in the trial's plot and was lost at
`destroy all`, so every bit read low and both searches returned code 0. Each trial now runs its
nine decisions as a transient of its own, and the verdict is declared before the search.

**Negative values in `compose` (pfd deck).** ngspice read `2 -2` in a `compose ... values` list as
the difference 0, so the list of phase steps came out 13 long instead of 21. Every negative value
is now in parentheses.

**Bench entries naming too few cells (first whole CI run).** signoff hands a command bench only the
netlists of the cells that its entry names. The cp, pfd, startpfd and trimlatch entries named only
their own block, so their decks could not find bias, cp, the line cells or obuf. Each entry now
names every leaf that its deck uses.

**Logic runner exit code (first whole CI run).** `tb/run.tcl` exited 1 when a check failed, so the
planted logic bug gave no figure instead of a failure count. It now prints `failures` and exits 0
once the benches have run, and exits 2 only when one could not run.

**Enable without a falling edge (logic bench).** With the enable initialised low, Icarus saw no
falling edge at time 0, so the controller's flops stayed unknown until clk8 ran and the first case
chose its band one edge early. Once the bench's div8 was reset by the enable, clk8 could not clear
them either. The enable now starts high and is pulled low at time 0.

**Coarser edge steps in the stages deck (tt).** With the step limited to 30 or 40 ps instead of
20 ps, stage 1's error against the other stages read 15.64 and 14.50 ps instead of 14.45 ps at
band 7 (window bottom), and 5.91 and 5.65 ps instead of 4.91 ps at band 0, because both delays are
read from crossings of slow starved ramps. The edge runs keep 20 ps and now stop as soon as the
edge has crossed tap 8, which leaves every delay as it was.

**Shorter low half before the stages edge (tt).** With 2 ns of low reference before the measured
edge instead of 4 ns, stage 1's error at band 7, window bottom, read 12.80 ps instead of 14.45 ps,
because the falling edge had not yet cleared the line. The low half stays at 4 ns.

**Coarser pulse steps in the stages deck (tt).** At D/75 instead of D/100, tap 8's high time at
40 % duty moved by 0.06 % of T at band 0 and by 0.09 % at band 7. The pulse runs keep D/100 and
measure the pulse one period earlier, from 2 D instead of 3 D, which moves it by at most 0.04 %
at any band (tt) and the least pulse by 0.012 % (tt) and 0.008 % (slow).

**Detector deck at 50 steps a cycle (fast).** With the step limited to T/50 (33 ps) instead of
25 ps, the 600 MHz, 40 % case read cells of 64.5 to 69.5 ps instead of 64.7 to 69.4 ps, so the
shortest cell moved by 0.2 ps. The deck keeps 25 ps. Its 600 MHz cases now run as many cycles as
the span measured at 300 MHz needs for two whole cycles of power (six at tt and fast, eight at
slow), and the clock-lag cases run six, since they give no power figure.

**Shorter lock detector runs (slow).** Two warm-up cycles instead of three, and a 100 ps step at
300 MHz instead of 50 ps, left every tt line as it was but changed two early flags at slow. In the
600 MHz, 40 % case at D = T − 80 ps the early output rises over four cycles (0.12, 0.67, 0.99 and
1.07 V at the samples), so the first sample after two warm-up cycles read low (4 of 5 set). In the
300 MHz cases at D = T − 80 ps the early flop sits on its decision edge. Altering the sources in
place of reloading the circuit for each case, with the same source values, turned 0 of 5 into 2 of
5 at 40 % duty, and the run with the coarser step turned 0 of 5 into 5 of 5 at 60 % duty. Both cases
already read "window wrong on early" at slow before any change. The harm counts stayed at 0 and 0.
The bench is unchanged.

**Trim register deck at coarser steps (every corner).** At a 25 ps step limit instead of 10 ps the
deck took about 40 % less CPU time, but the glitch figure rose from 0.138 to 0.156 ps at tt, from
0.200 to 0.206 ps at slow and from 0.062 to 0.109 ps at fast, and the printed code step read
0.96 ps instead of 0.69 ps at fast and 1.27 ps instead of 1.37 ps at slow. The largest value sits
at the falling edges two periods after `load` rises on a change from 31 to 32 (edges 26 and 74 at
tt), where the bank switches while the phase is low, and its size follows the step (0.138, 0.172
and 0.156 ps at 10, 20 and 25 ps, tt). At 25 ps the reference chains' own edges also spread over
2.2 ps instead of 0.24 ps (tt). At 15 ps (`signoff sim`, schematic) the deck took 17 to 34 % less
CPU time than at 10 ps, run side by side, and the glitch figure read 0.1373 against 0.1384 ps at
tt, 0.2007 against 0.2003 ps at slow and 0.0766 against 0.0618 ps at fast. The code step held at tt
(0.970 against 0.954 ps) and slow (1.362 against 1.370 ps) but read 0.825 instead of 0.689 ps at
fast, where the reference chains' edges spread over 1.6 ps instead of 0.8 ps. At 12 ps the code
step read 0.841 ps at fast and 1.399 ps at slow, and the run took no less CPU time. The code step is
read from a single edge of each chain, so it does not follow the step size smoothly. The deck keeps
10 ps.

**Shortened comparator ramp (sacmp deck, tt).** A coarse ramp over ± 1 mV at 0.2 mV a decision,
then the 0.025 mV ramp over only the 0.6 mV around the coarse trips, gave the same trip midpoint
(0.038 mV) but a hysteresis of −0.002 mV, against 0.098 mV from the full ramp. The trip depends on
how many decisions come before it (about 11 in the short ramp, 43 in the full one), which points at
kickback charge that the averages hold from one decision to the next (their time constant is about
400 ns, or 30 decisions). Each ramp therefore keeps its whole ± 1 mV sweep and stops only once the
down trip is past.

**Ramp turned at the up trip (sacmp deck, tt).** A ramp over ± 0.7 mV that turned down as soon as q
rose took a fifth to a quarter of the steps of the full ramp. Its trips came 0.025 mV apart at both
offsets, against 0.098 mV, and the residuals read −0.151 and 0.049 mV against −0.162 and 0.013 mV.
With the full ramp moved into a source in series with the comparator's input, and both averages on a
fixed source, the trips at +8 mV came 0.073 mV apart. So about a quarter of the figure is the
averages' lag behind the ramp, and the rest is kickback charge that they hold, which builds over
about 30 decisions of one sign. A turn at the up trip gives both trips the same history, so neither
part shows. The bench keeps the full ramp.

**Looser Newton tolerance in the comparator deck (sacmp, tt).** At `reltol=1e-4` the bench took
about two thirds of the CPU time, but the −8 mV search split its nine decisions at trial 51 and
ended at code 50, so the offset after calibration read 0.41 mV instead of 0.16 mV. The deck keeps
1e-5.

**Looser steps on the ramps alone (sacmp deck, every corner).** The two ramps are now stepped
within a twentieth of a clk8 cycle at `trtol=20`, and the search keeps a fiftieth at the usual 7.
Run alone at tt (+8 mV, code 13), the ramp took 19,294 time points instead of 29,744 and 152 instead
of 211 CPU-seconds. In `signoff sim` at every corner (schematic), five of the six ramps read as
before. At fast the −8 mV up trip came one decision
(0.025 mV) later, so the hysteresis there reads 0.122 mV instead of 0.097 mV and the residual
−0.025 mV instead of −0.037 mV. At `trtol=40` the −8 mV ramp at tt (0.073 against 0.098 mV) and the
+8 mV ramp at fast moved as well, so the ramps stay at 20. A trip that sits within about a
microvolt of a decision turns on any change of step, which is why the search keeps its settings.

**Cheaper comparator ramps (sacmp deck, tt and slow).** Run alone (schematic), the +8 mV ramp at tt
reads a residual of −0.162 mV and trips 0.098 mV apart. A ramp over ± 0.75 mV at the same 0.025 mV
a decision took 23 % fewer time points, but its up trip came one decision lower (0.073 mV apart).
A ramp that turned at +0.6 mV instead of +1 mV took 25 % fewer, but its down trip came one decision
higher (residual −0.150 mV, 0.073 mV apart), because each trip depends on how many decisions of one
sign the averages have held. Gear integration took a third more time points and read 0.073 mV.
With `reltol=1e-4` on the ramps alone a ramp took half the time points, but both +8 mV trips at
tt came one decision higher (residual −0.137 mV), the −8 mV ramp at tt read 0.073 mV and a residual
of 0.000 mV instead of 0.098 and 0.013 mV, and at slow a glitch of q stopped the +8 mV ramp before
its down trip. `itl4=40` left every step as it was, because the rejected steps are all truncation
rejections. The ramps keep their span, turn, method and tolerances, and they now take about three
quarters of the bench's CPU time.

**Trim bench at 50 steps a period (tt).** With the step limited to T/50 instead of 1 ps, the
buffer's rise into 150 fF read 44.6 ps instead of 38.4 ps and the reach 34.94 ps instead of 35.40 ps.
The bench now steps at T/200, which gives 39.7 ps and 35.37 ps.

**Pairing bench at 50 steps a period (tt).** At T/50 the first pairing run stopped with "an edge of
the first pair is missing", because the pfd's first pulses, about 100 ps wide, fell between a few
time points. At T/200 every case pairs as it did at 5 ps, with the up lags 1 ps longer.

**Usual truncation tolerance in the detector deck (tt, fast).** Setting `xtrtol` back to 7, as the
loop deck does, cut the detector bench from 6.0 to 4.6 CPU-minutes at tt but moved its figures. At
fast the shortest cell read 63.85 ps instead of 64.26 ps, the line 4.354 ns instead of 4.302 ns, and
the cells spread over 63.9 to 71.4 ps instead of 64.3 to 70.1 ps. The detector deck keeps the
tolerance of 1 that ngspice sets for its XSPICE devices.

**Pairing bench under the planted start fault (tt, fast).** Once each pairing run ended as soon as
both pump pulses had started, the planted fault (start retiming run twice on opposite edges) made
the pulses start before reference edge n+1 existed, and the bench stopped with "line entry is not
bracketed by reference edges" at tt and fast, so the whole CI run of commit 7d18b71 did not count
the fault as caught. A run that ends with both pulses started and no edge n+1 is now a wrong pair,
and a line that takes an edge before the first reference edge is one too. `signoff sim` of the
planted copy gave 5 pair errors at tt and at fast, and the clean tree 0 at tt.

**Detector runs ended at the last read (slow).** Ending each detector run that gives no power
figure 200 ps after its last read of the encoder cut the 300 MHz and clock-lag runs by about a
period each. At slow the clock-lag runs then stopped before the first counted pulse's fall had
crossed the 9.2 ns line, and the bench stopped with "the fall edge ... never reached tap 58". Those
runs now also wait until that fall has crossed a line of the longest 300 MHz span and a tenth
more, and never run longer than before, so at slow they keep their old length.

**Detector runs from an operating point (tt).** Solving the op in place of starting a clocked run
from zero (uic) took 52.2 CPU-seconds instead of 47.7 in the 600 MHz, 60 % case, and moved the
shortest cell from 95.04 to 94.94 ps and the line from 6.2794 to 6.2808 ns. The clocked runs keep
uic.

**Looser steps once the detector's first pulse is out (tdc, fast).** Each whole-detector run was
stopped as the first pulse after enable left tap 64 and resumed at `trtol=7`, so every cell and the
line came out as before. The tail took only 13 to 26 % fewer time points, because the 25 ps step
limit then sets the step, and at fast both 600 MHz cases read 26 instead of 27 in cycles 5 and 6.
The whole-detector runs keep `trtol=1` throughout.

**Clock-lag runs on the cut detector at the usual tolerance (tdc, fast).** At `xtrtol=7` the two
cut runs took 21 instead of 31 CPU-seconds each, but lag2 read 28 instead of 29 in cycle 2 and
lag1's expected count came out 27 instead of 28. They keep the tolerance of 1. With the flops of
branches 2 and 3 dropped and nothing in their place, branches 0 and 1 ran about 1 ps early. A
40 fF capacitor on each emptied branch brings them within 0.4 ps of the whole detector.

**Detector cases in one ngspice session (tdc, tt).** A second transient in the same session, with
the reference and enable sources altered and with or without `reset`, left the co-simulated
encoder without its ports ("mismatched XSPICE/co-simulator input counts: 64/0"). Each case keeps
its own ngspice run and its 5 s of netlist expansion. Including only the four kit cells that td
uses, in place of the whole cell library, did not shorten the expansion, which is spent on the
kit's per-instance models of about 1,000 transistors.

**tdc bench within 3.5 CPU-minutes a corner (every corner).** The clock-lag cases now run on a
detector cut after clock branch 1, the held run steps at up to 100 ps, and at fast the 600 MHz
cases end once two power cycles are in. Run side by side with the old bench on the shared machine,
the bench took 288 instead of 363 CPU-seconds at tt, 277 instead of 307 at slow and 368 instead
of 443 at fast, with every count, settle cycle, cell and line as before. The four whole-detector
cases alone took 3.5, 3.5 and 4.5 CPU-minutes (tt, slow, fast) in the whole CI run of commit
ca87166, and they still step exactly as there, so the bench cannot reach 3.5 CPU-minutes a corner
without a change to their steps, cycles or cases.

**KLU in the stages deck (fast).** With `.options klu` the stages deck took 276 CPU-seconds
instead of 256, in runs at different times, and the least tap 8 pulse read 37.3726 % instead of
37.3722 %. The deck keeps ngspice's default solver.

**Nodesets on part of the stages deck (tt).** With nodesets on the start block alone, on the start
block and the combiners' latches, or on the top-level nets alone, plain Newton still failed at every
band, and the op fell back to gmin stepping after 100 iterations (hand runs of the deck's 16 ops,
schematic). The deck now sets all 195 nodes that sit at a rail in every op, at every band and corner.
Each op then takes 12 iterations instead of about 280, and every node lies within 35 µV of the
gmin-stepped op.

**Continue in a nested if (stages deck, tt).** A `continue` inside an `if` in the `else` branch of
another `if` ended the pass of the band loop in ngspice, so the first run with the pulse screen
skipped every pulse run and every window-top edge. The screen's runs are now guarded by a flag.

**Cheaper pulse screens (stages deck, tt).** Screens at D/50 steps that read the second pulse took
82 to 96 % of a D/100 run's iterations from band 1 up, because truncation error, not the step limit,
sets the step there. With `trtol=40` as well, the screen read the lesser share up to 0.58 % of T
above the D/100 run's, and at D/25 with `trtol=40` up to 3.1 % (hand runs, schematic). The screen
now reads the first pulse at D/50 and the usual tolerance, which ends its run near 2 D.

**Pulse screen at the fast corner (stages deck).** Run side by side with the deck before the screen
and the nodesets, the bench took 131 instead of 211 CPU-seconds at tt but 189 instead of 222 at fast
(hand runs of the signoff decks, schematic). At fast the low shares at 60 % duty fall from 38.9 to
37.4 % of T over bands 3 to 7, each within 1 % of the least before it, so seven of the sixteen
pulses (with band 1 at 40 % duty) still run at D/100. Another band order does not help, because
those shares lie within the margin of each other. Only a screen closer to the D/100 figure, with a
smaller margin, would.

**Pfd deck at a 20 ps step (tt).** With the step limited to 20 ps instead of 10 ps, the pfd deck
took 100 CPU-seconds instead of 126, but the reset overlap read 118.53 ps instead of 116.97 ps and
the zero-error charge 3.34 ps instead of 2.00 ps, over its 3 ps limit. That charge integrates the
pump currents across every edge of twelve cycles. The deck keeps 10 ps. Its run already ends 0.7 ns
after the last measured edge at slow, and every cycle of it is measured.

**Pairing runs in one ngspice session (tt, slow).** With the ten pairing cases in one session, each
case after the first altering its sources in place, every printed line at tt and the nine cases
compared at slow stayed as they were, and the last case's waveform file was byte for byte the same
at tt. Side by side at tt the bench took 156 CPU-seconds instead of 165. The bench keeps a session for each case, because the gain is within
the spread between runs on the shared machine and the planted start fault was not rerun on it.

**Vctrl node analyses from a found operating point (model bench, tt and fast).** Each AC analysis
in the model bench's vctrl deck finds its operating point from scratch by gmin stepping. A short
transient of the same circuit was run first and its operating point given to the deck as nodesets.
The analyses with the preset on still needed gmin stepping (two of seven at tt, three at fast), so
the node's runs took 11.6 CPU-seconds instead of 16.8 at tt (hand runs at different times). At
fast the node capacitance at 0.567 V moved in its seventh digit, and band 4's printed bandwidth at
371 MHz went from 78.74 to 78.75 MHz (78.7449 to 78.7451). The deck keeps one ngspice run without
nodesets.

**Longer step limit in the model bench's line runs (tt).** Each tap 8 delay is read from a slow edge
sampled at steps of up to 85 ps (T/100), so the delays follow the step sequence closely. In hand
runs of the bench's line decks (schematic), a limit of T/99 moved single delays by up to 8.5 ps
(band 7), the supply gains by up to 2.8 % a volt, bw_max from 29.44 to 29.73 MHz and dj_pp from 3.39
to 3.30 ps. At T/67 band 0 took 721 instead of 1,015 time points, but bands 3 to 7 took about as
long as at T/100, because the truncation error then sets most steps, and the delays moved by 2 to
15 ps. The runs keep T/100.

**Line runs without the warm-up edge (model bench, tt).** Measuring the first vctrl point on the
first edge after start, one period earlier, took 11 % fewer time points. That point's delay moved
by 1.1 to 2.0 ps in bands 2 to 7, band 7's other points by up to 4.3 ps, and three supply gains by
0.2 to 0.5 % a volt (hand runs, schematic). The runs keep the warm-up edge.

**Line runs ended on time (model bench, tt).** A `stop when time > ...` just before the last edge
set a breakpoint at that time, so every later step moved and the last delay changed in five of the
eight bands. The line and detector runs now stop on node voltages alone, which leaves every time
point before the stop as it was.

**Operating points without the first Newton attempt (model bench, every corner).** Every analysis of
the vctrl deck, the pump run and band 0's line run fail their first Newton attempt and go on to gmin
stepping. With `.options noopiter` the vctrl deck took 12.0 instead of 14.3 CPU-seconds at tt (hand
runs, schematic) and printed the same admittances at tt and slow, but at fast the real part at
0.567 V with the preset off moved in its seventh digit, and the pump's and band 0's waveforms were
no longer the same. The failed attempt leaves its state to the gmin stepping, so the decks keep it.

**Model bench within three quarters of its CPU time (tt, slow, fast).** Run side by side with the
old bench (`signoff sim`, schematic), the cuts that keep every figure took the bench from 322 to
287 CPU-seconds at tt and from 250 to 245 at fast. The same old bench had taken 304 CPU-seconds at
fast in an earlier run on the shared machine, so a few percent are within the spread between runs. The line runs now end on the
last edge's tap 8 rise (5 % fewer time points), the detector run on the fall's exit from its last
tap (12 % fewer at tt), the lock sweep steps 50 MHz instead of 25 MHz between the added window-end
frequencies (17.1 instead of 29.8 CPU-seconds at tt, 18.0 instead of 31.1 at fast), and the pump
and node fits read their tables in plain floats. Every printed figure and block line was
the same at tt, slow and fast. The line runs already start from band 0's operating point. The rest
is spent in the line, pump, vctrl and detector runs, whose steps, stimuli and operating points cannot
change without moving the figures (the notes above), so the bench stays above three quarters of its
old time.

**Settling run started with railc's hold caps empty (tt, slow).** The preset run holds the
reference, so clk8 never clocks railc there, and its comparators' 0.2 pF hold caps stayed at 0 V.
The settling run's first clk8 edge, 1 ns before run rises, shared them with vctrl and the ladder and
pulled vctrl from 0.631 to 0.496 V, below the window. The line then lost its first two edges, and
the lock detector's period check, which counts the reference edges before tap 8's first edge, set
harm, so the controller stepped the band (loop bench, tt 600 MHz and slow 300 MHz). In the chip
clk8 runs through the preset, so the hold caps now start at their inputs' ladder values.

**The lockdet deck's full case set (tt).** With start, the stage loads and all three duties at
both frequencies for the window and the flag, the deck simulated about 1 CPU-second a reference
cycle, so its 400 or so cycles would take 4 to 6 CPU-minutes a corner against the 1.5 of the bench
it replaces. Every
extra device in the deck costs time at every step, so the stage loads are their input devices
only, start is replaced by an en_pfd source, taps 3 and 5 are held low in the window sweep, the
window runs at 600 MHz, 40 % and 300 MHz, 60 %, the flag at the other two, and 3T at 600 MHz only.
The staircase of D comes from a tap period 5 ps longer than the reference's, so no run needs a
reset.

**Loop and model figures without a test that could fail (loop and model benches).** A flipped
receiver-skew sign in the settling run, a doubled spe_ps or step_err_pct, a doubled pump charge or
node capacitance and a halved loop gain all left every unit test passing, because each was worked
out inline in the bench scripts. Each is now a small function on edge, error or charge arrays with
known-answer tests in both signs, and three of the bugs are planted in a copy of the model code by
the unit tests, which must then fail.

**Line bench scaled for the slow corner (line bench).** The first reference period of band 0 came
from the typical delay times a factor for the slow corner, so a corner header it was not tuned for
could leave the window bottom with no edge through the line within the run, and the bench stopped.
Every rerun is now sized from the last measurement, and a point that lost its edge runs again at
three times its period. At slow band 0 now runs twice, which costs 0.1 CPU-minutes (line bench, slow,
schematic: 3.1 against 3.0 CPU-minutes).

**Held controller inputs in the settling run's start (loop bench, tt, 600 MHz).** The first loop
run after the controller's new ports were wired stopped at the settling run. Its start takes every
node of the preset run as an `.ic`, and the list now held `ref_ok` and the register port, which
sources drive in that deck, so KLU refused the `.ic` and no transient ran. Those nodes are left out
of the start, as the other source-driven nodes are.

**Nodesets on the trims' latches (loop bench, ten-cycle run, tt, 600 MHz).** At the operating point
of the ten-cycle run the idle phases keep each trim's load synchroniser and code register closed,
and where both settled low the trim started at code 0 with load low: all four trims with load tied
high, three of four with load from the controller's held outputs. A `.nodeset` at load high and
code 32 was lost, because this operating point needs dynamic gmin stepping, which does not keep the
nodesets. The deck now holds those nodes with `.ic` while the operating point is found, and they
start at load high and code 32.

**Refok's supply apart in the ten-cycle run (hand run, tt, 600 MHz).** To read the one-shot's share
of the power, its supply was taken through a 0 V source inside the core. The operating point then
came out different (427 against 461 uA at the start), vctrl fell 60 mV near 7 ns and tap 8 ran 440
to 580 ps late from cycle 5 on, so the run's figures were not used. Its one-shot drew 0.024 mW over
cycles 3 to 5. The run's start still rests on latches that gmin stepping places freely, such as the
combiners, and a small change to the netlist can move it.

## Phase model

**Pump errors back to back (model bench, tt).** The first pump run gave each cycle a new phase
error and took the charge of that cycle alone. A pulse's tail runs into the next cycle (after a
320 ps down pulse the next cycle still carried -0.39 fC, with no error of its own), so each charge
was off by the tail of the error before it and the down side came out up to 1.8 times the up
side. Each error is now followed by a cycle at zero error, and its charge is the sum of both
cycles less one zero-error charge.

**Whole detector for its cell delay (model bench, tt).** A transient of the whole td, 64 cells and
64 flops for 12 ns, took 2.1 CPU-minutes of the bench's 8. The bench now cuts td after 24 cells
with their flops and keeps clock branch 0 at its full sixteen flops. It gives the same cell delay
(97.0 against 97.5 ps) in 16 CPU-seconds.

**Pump gain from the pump current (model bench, every corner).** The small-signal loop gain is not
the pump current times the error. Around zero error the net charge grows at about 40 uA at tt and
70 uA at fast (the up and down switches do not open and close alike when their edges part by a few
picoseconds), while long pulses give 21 and 29 uA. A loop gain worked out from the cp bench's
current is therefore about half the real one. The model takes the charge from the measured curve
at each error, so its gain near lock comes out right (tt, 600 MHz, band 1: 0.14 a cycle in the
model against about 0.14 in the loop bench's transistor run).

**Upset start band repeated after a loss (phase model, tt).** The first mirror of a start in a band
left by an upset replaced the band at every band choice, so a lock lost at a window end measured
again and went back to the upset band (529.85 MHz from band 3: lock at cycle 747, in band 3 both
times). Only the first band choice is replaced now.

**Lock sweep from every band on the 31-frequency grid (phase model, tt).** The 744 runs took 90
CPU-seconds, where 48 were allowed (the old sweep's 18 and half a CPU-minute), and about half of it
went to numpy's polyval inside the line fit. The line fit now evaluates itself in plain floats
(0.06 CPU-seconds a run against 0.11; a unit test holds it to numpy's result), and the sweep steps 25 MHz
with one more frequency 0.1 % past each end of each band's window, where the slowest locks came
from (359 cycles at 530 MHz from band 3, just past its fast end).
