# flaquad

flaquad is a quadrature sampling-clock DLL for a four-way time-interleaved ADC on IHP SG13G2
(1.2 V ± 5 %, −40 to 125 °C). It takes a 300 to 600 MHz reference from the converter's PLL and
delivers four 50 % phases at 0, 90, 180 and 270°, each into a 150 fF sampling switch, for an
aggregate 1.2 to 2.4 GS/s. An eight-stage current-starved line locks to one reference period, so
taps 2, 4, 6 and 8 are 90° apart. Seven switched capacitors on every stage split the range into
eight bands. The controller's 3-bit band is decoded into a thermometer code (`dl_band`), and each
step is about 1.39 times the one before, so adjacent bands overlap alike at every supply and
temperature. A duty-independent 1-to-0 transition detector counts the period in fixed cell delays at
start-up and picks the line's coarse band from that count, so the loop cannot lock on a harmonic.

```
ref ─┬──► 8 × dl_stage (starved NAND + 7 band caps + restoring inverter) ── tap1..tap8
     │        ▲ run_line (stage 1) ◄── start        ▲ vn, vp ◄── dl_ctrl ◄── vctrl ◄── cp + Cf ◄── pfd
     ├──► ref_pfd ─► refd ─────────────────────────────────────────────────────────────────┘    ▲
     │                                      tap8 ─► ref_pfd ─► fb ─────────────────────────────┘
     │   taps ──► 4 × edge_comb ──► 4 × trim (code + load) ──► 4 × obuf ──► out0 out90 out180 out270 (150 fF each)
     │                                                                          └──► qed ──► qsign
     ├──► lockdet (own ref_pfd copies on ref and tap8, taps 3, 5) ──► early, late, harm
     └──► ref_in ─► ref_i ─┬──► td: 64 × td_cell, 64 × tspc on ref_i ↑ ──► q[63:0]
                           └──► div8 ──► clk8 ──► flaquad_ctrl (SystemVerilog): count, vote, band, run, preset, lock
bias (beta multiplier) ──► cp, railc                           vctrl ──► railc (hi, lo)
```

## Results

Every figure below is schematic (estimated wire loads, no layout yet) and comes from the whole CI
run of commit 784bb2e (`.ci/run` in a fresh clone with an empty HOME, 18.0 minutes, 124.3
CPU-minutes), which ended `SIGNOFF OPEN` with every miss on the pending list and each of the three
planted faults caught. The corners are the specification's: tt (27 °C, 1.20 V), slow (ss, 125 °C,
1.14 V, passives worst) and fast (ff, −40 °C, 1.26 V, passives best). The line tunes least with fast
transistors at 125 °C, so the table also gives that crossing at both supply ends, with its
passives as at the fast corner. With tt transistors at 125 °C the line reaches down to 135.6 and
177.6 MHz and its bands overlap by 31.5 and 25.7 % (1.14 and 1.26 V, same CI run). Open items stand on the
pending list (`signoff/pending`), which CI prints. A run that ends `SIGNOFF OPEN` is not a
sign-off.

The loop bench makes up to three runs at each corner and frequency. The settling run starts at the band
choice that the detector's count gives, with the line and div8 behavioural (fitted to the transistor
line behind the pfd's receivers) and the rest of the loop path on transistors, and gives the lock
count from enable (116 cycles to the band choice, from the logic bench, plus its own). At 600 MHz
a ten-cycle run of every block on transistors, started with tap 8 40 ps late of the settled point,
judges the count that the co-simulated encoder gives at the first clk8 edge after cycle 5 against
the bench's own detector run and its band (`count_errors`), and the sign of the first correction
against the loop's rest point (`sign_errors`), and gives the power. At 300 MHz the same run was
made by hand only (pending list). The step run is the loop path on transistors, line included, started near lock with
railc's clock held: a 100 ps reference step after 16 cycles, then 40 cycles. Its last 16 cycles
give the static phase error and the phases' spacing and duty (`spacing_nominal`), and its response
is compared with the phase model's. The rail hold run (`railhold` bench) holds the same loop path at
the count's band from vpre with railc clocked on clk8, at ff, 125 °C, 1.26 V and 300 MHz, where band
7's window bottom is closest to the range's end, and counts the clk8 samples with `hi` or `lo` set
after 24 settling cycles. The whole transistor run from enable is `make startup`.

The model rows are model figures fitted to schematic block runs at the same corner.

The plots come from the same CI run: the line bench at tt (tuning curves of every band) and the
settling run at tt, 600 MHz (vctrl, and tap 8 of the behavioural line against the pin, from the
band choice). `make plots` draws them from a run's folders.

![tuning curves](doc/tuning_tt.png) ![lock transient](doc/lock_tt_600.png)

| row (limit) | bench | tt | slow | fast | fast, 125 °C, 1.14 V | fast, 125 °C, 1.26 V | status |
|---|---|---|---|---|---|---|---|
| lowest frequency (≤ 300 MHz) | line | 130.4 | 81.9 | 230.7 | 208.3 | 260.1 | met |
| highest frequency (≥ 600 MHz) | line | 952.8 | 644.3 | 1357.1 | 1008.4 | 1193.5 | met |
| band 0 top at slow, room for extraction (≥ 720 MHz) | line |  | 644.3 |  |  |  | open |
| band overlap (≥ 15 %) | line | 51.8 | 48.9 | 40.2 | 21.4 | 17.5 | met |
| stage 1 against stages 2 to 8 (≤ 3 ps) | stages | 16.8 | 25.6 | 11.4 |  |  | open |
| tap 8 high or low time, duty 40 and 60 % (≥ 30 % of T) | stages | 36.2 | 34.0 | 37.0 |  |  | met |
| output duty, ref duty 40 and 60 % (48 to 52 %) | duty | 50.26 to 50.64 | 50.02 to 50.21 | 49.85 to 50.32 |  |  | met |
| trim reach (≥ 25 ps) | trim | 35.4 | 47.6 | 27.6 |  |  | met |
| trim edge moved by a code change (≤ 1.6 ps) | trimlatch | 0.14 | 0.20 | 0.06 |  |  | met |
| detector settling (≤ 5 cycles) | tdc | 2 | 2 | 2 |  |  | met |
| shortest detector cell (≥ 60 ps) | tdc | 95.0 | 141.6 | 64.3 |  |  | met |
| detector span (≥ 3.8 ns) | tdc | 6.28 | 9.20 | 4.30 |  |  | met |
| least loop bandwidth (≥ 3 MHz) | model | 6.60 | 5.53 | 10.91 |  |  | met |
| greatest loop bandwidth (≤ 30 MHz) | model | 29.24 | 22.20 | 85.89 |  |  | open at fast |
| lock from enable, worst over every start band and point, 300 to 600 MHz (≤ 500 cycles) | model | 310 | 342 | 287 |  |  | met |
| harmonic locks over the same sweep (0) | model | 0 | 0 | 0 |  |  | met |
| deterministic jitter, 10 mV at 1 MHz (stretch, ≤ 15 ps) | model | 3.70 | 5.31 | 1.91 |  |  | met |
| random jitter (≤ 1.5 ps, slow) | model |  | not built |  |  |  | open |
| lock from enable, 600 MHz (≤ 500 cycles) | loop, settling run | 118 | 148 | 125 |  |  | met |
| lock from enable, 300 MHz (≤ 500 cycles) | loop, settling run | 127 | 130 | 127 |  |  | met |
| static phase error, 600 / 300 MHz (≤ 25 ps) | loop, step run | 7.30 / 21.56 | 5.07 / 24.18 | 9.26 / 22.75 |  |  | met, thin at 300 MHz |
| model against transistors on a phase step, 600 / 300 MHz (≤ 20 %) | loop, step run | 46.0 / 28.0 | 27.0 / 49.4 | 52.0 / 43.2 |  |  | open |
| phase spacing less T/4, 600 MHz (≤ 20 ps; 300 MHz printed) | loop, step run | 1.22 (18.37) | 6.07 (10.48) | 3.85 (22.61) |  |  | met |
| count and sign errors of the ten-cycle run, 600 MHz (0) | loop, ten-cycle run | 0 / 0 | 0 / 0 | 0 / 0 |  |  | met; 300 MHz open |
| railc flags after settling at the count's band, 300 MHz (0) | railhold |  |  |  |  | 0 | met |
| lock at 600 MHz, ref duty 60 % (≤ 500 cycles) | loop60, settling run | 118 |  |  |  |  | met |
| power at 600 MHz, detector off (≤ 10 mW) | loop, ten-cycle run | 4.77 |  |  |  |  | met |
| net pump charge at zero error (≤ 3 ps) | pfdzero | 2.23 | 2.50 | 0.57 |  |  | met |
| pfd reset (≤ 150 ps) and dead zone (≤ 2 ps) | pfd | 117.0 / 0 | 162.0 / 0 | 83.7 / 0 |  |  | reset open at slow |
| pfd receiver, 300 ps against 70 ps edge (≤ 12 ps) | receivers | 82.2 | 77.4 | 78.0 |  |  | open |
| pump mismatch over the window (≤ 4 %) | cp | 0.10 | 0.60 | 0.09 |  |  | met |
| first compared pair wrong (0) | startpfd | 0 | 0 | 0 |  |  | met |
| lock detector window from the pfd's zero, early / late (25 to 55 ps) | lockdet | 37.2 to 40.9 / 47.8 to 49.1 | 30.2 to 41.2 / 43.8 to 49.8 | 37.6 to 38.0 / 42.0 to 42.4 |  |  | met |
| false or missed harmonic flags (0) | lockdet | 0 / 0 | 0 / 0 | 0 / 0 |  |  | met |
| comparator hysteresis (≤ 0.2 mV) | sacmp | 0.10 | 0.10 | 0.12 |  |  | met |
| comparator offset after calibration (≤ 0.5 mV) | sacmp | 0.16 | 0.36 | 0.14 |  |  | met |
| rail comparator errors (0) | railc | 0 | 0 | 0 |  |  | met |
| ref_ok fall after clk8 stops (≤ 107 ns) | refok | 38.5 | 48.3 | 30.7 |  |  | met |
| ref_ok dips while clk8 runs (0) | refok | 0 | 0 | 0 |  |  | met |
| qed wrong signs at ± 1.5 and ± 5 ps (0) | qed | 0 of 64 at +5 ps, other cases not run | | |  |  | open |
| logic bench failures (0) | logic | 0, one listed miss | | |  |  | met |
| spacing before and after trim, flow slack | | | | |  |  | not built yet |

At 300 MHz the static phase error sits within 0.9 ps of its limit at slow, where the count picks
band 4 and the loop settles low in its window (vctrl 0.635 V), where tap 8's edge is slow. Its cause is the one
behind the stage 1 row: the pfd receiver on the pin sees the sharp edge of the pin's driver, while
the one on tap 8 sees the slower edge of a restoring inverter fed by the slow starved ramp, and that
ramp lasts about an eighth of the period. The receivers add 14 to 41 ps to the line's delay at
300 MHz and 3 to 15 ps at 600 MHz (the loop bench's line fit), so tap 8 settles early. The
receivers bench measures that term on one receiver: a 300 ps tap-like edge comes out 77.4 to
82.2 ps later than the pin's edge, against the 12 ps that the static error budget allows. None of
the receivers tried so far holds 12 ps with a delay, a fall time and a current that the loop can
take (design failures, pfd receivers), and band 0's 720 MHz at slow waits on that receiver,
because the stage that reaches it locks lower in band 3 at slow, 300 MHz. The pump's current now
follows the line's current through two replicas of the starving device, one at vctrl and one at
vpre, above a floor, which brought the greatest loop bandwidth from 36.8 to 29.4 MHz at tt and from
150 to 83 MHz at fast. The pure follower would meet both bandwidth rows, but the pump's net charge at
zero error does not shrink with its current, so at the window bottom it breaks the 3 ps row
(design failures, Loop core).

The lock sweep now starts in every band at vpre and at both window ends. A start two or more bands
above the count's band (a band register upset after the choice) settles at three periods with lock
high at tt and slow if the tap-based harmonic flag alone guards it, because it reads 3T as the
fundamental. The lock detector now also counts the reference edges between the admitted edge and
tap 8's first edge after every start, and more than one raises harm, which removes every such lock
in the model. Its window flops take copies of the two pfd receivers on the pin and tap 8, so the
window is centred where the pfd sees zero error while the pfd's own receivers carry no load of it.

In the CI run of commit 559f9f5 the model followed the step run's settled error within 3 ps, and
since the step run holds railc's clock and leads the step by sixteen cycles it met the transistors
at the step's own cycle within 2 ps. With the thermometer bands it misses model_agreement at every
corner and frequency (27.0 to 52.0 %, CI run of commit 784bb2e).
Because the line takes the reference step on its own input, the error after the step's first cycle
is only the pump's kick (12 to 25 ps), which is the base of the share, and the transistors' kick
peaks a cycle later and higher than the model's. The line's delay trails vctrl by about a cycle,
which the model's static delay curve does not hold.

### CPU time of each bench

The figures come from the whole CI run of commit 784bb2e on 8 cores. The loop, loop60, railhold and
model benches print their own CPU time. For the others, each run's time is the span of the files in
its run folder, which is an upper bound on its CPU time because every run is one thread and the run
had one core to itself. The same run can take 20 % more or less CPU time with the machine's load,
so compare two versions of a bench side by side.

| bench | CPU-minutes, tt / slow / fast |
|---|---|
| line | 1.4 / 1.6 / 1.3 |
| line, 125 °C, 1.14 / 1.26 V | tt 1.7 / 1.6, fast 1.4 / 1.5 |
| stages | 2.2 / 2.3 / 2.4 |
| duty | 1.3 / 1.1 / 1.6 |
| tdc | 1.9 / 1.9 / 2.5 |
| trim | 0.2 / 0.2 / 0.1 |
| trimlatch | 1.2 / 1.1 / 1.1 |
| pfd | 0.1 / 0.1 / 0.1 |
| pfdzero | 0.6 / 0.6 / 0.5 |
| receivers | 0.6 / 0.5 / 0.6 |
| cp | 0.1 / 0.1 / 0.1 |
| lockdet | 0.7 / 0.7 / 0.8 |
| startpfd | 1.4 / 1.4 / 1.3 |
| sacmp | 2.5 / 2.9 / 3.1 |
| railc | 0.1 / 0.1 / 0.1 |
| refok | 0.1 / 0.1 / 0.1 |
| model | 3.0 / 3.2 / 2.9 |
| loop, 600 MHz | 8.6 / 8.0 / 9.2 |
| loop, 300 MHz | 6.7 / 5.9 / 7.8 |
| loop60 (tt, settling run only) | 4.8 |
| railhold (fast, 125 °C, 1.26 V, 300 MHz) | 3.6 |
| logic | 0.5 |
| qed (tt, four cases, not in CI) | about 72 |
| `make startup`, one run from enable (not in CI) | 30.7 to 58.5 |

Every CI bench is within the 20 CPU-minutes it may take. The whole CI run took 124.3 CPU-minutes
(`/usr/bin/time` of `.ci/run`, 18.0 minutes on 8 cores) against the budget of 200 and 30 minutes,
and the three planted faults took 2.8 minutes of it. The CI run of commit 559f9f5, with the same
benches but for the 125 °C line runs and railhold (about 10 CPU-minutes here), took 193.6
CPU-minutes, and most benches there took 1.3 to 2.5 times as long as here, so the total depends
mostly on the machine. Repeated runs of one circuit start from the first run's operating point as
nodesets, which skips gmin stepping, and the unit tests run beside signoff. The own rows are listed
longest bench first, because signoff starts the runs in the order of the rows. The ten-cycle run at
300 MHz (3.4 to 5.4 CPU-minutes a corner in the CI run of commit 559f9f5) and the qed deck do not fit
in the budget and stand on the pending list.

### Phase model

The `model` bench measures the loop's blocks at the corner (tap 8 delay of every band over the
vctrl window and at ± 20 mV of supply, the pump's net charge per cycle from −250 to 250 ps of error,
the capacitance and preset conductance on vctrl, the rail ladder and the detector cells), fits them
and runs `model/phase.py`. That is a cycle-by-cycle model of line, pfd, pump and filter under a
mirror of the controller's sequence, which reads its constants and band thresholds from `rtl/` and
is checked against the RTL on seeded traces. The lock sweep runs from enable at 300 to 600 MHz in
50 MHz steps, plus one frequency 0.1 % past each end of each band's window, from every band with
vctrl at vpre and at both window ends. In an earlier model run at tt and
600 MHz the model locked at cycle 125 with a gain of 0.14 a cycle, where the whole transistor run
from enable locks at cycle 124 and settles at about the same rate. A 300 ↔ 600 MHz
reference step relocks within 137 to 147 cycles, and a 50 mV, 100 ns supply dip at 600 MHz leaves
the band unchanged at every corner (printed lines of the bench, not rows). The loop bench builds
the same model at its own lock point, from the pump, the vctrl node and the line as the pfd's
receivers pass it on, and compares its response to the step run's (model_agreement).

## Use

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with Icarus co-simulation (`d_cosim`),
xschem, Icarus Verilog, Yosys, Python 3 with numpy, matplotlib and pytest, and the `signoff`
command, which is the project's sign-off. Only a run that ends `SIGNOFF PASS` is signed off. Both
commands below install the Python packages they import (numpy, pytest, matplotlib) when they are
missing, and `.ci/run` also installs the Debian packages it uses.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, runs the line bench and the loop at 300 and 600 MHz at the typical corner (22.4 CPU-minutes and 14 minutes in a fresh clone of commit 1a01aee), draws the plots into `doc/`, lists every row missed at tt, and only then ends non-zero if a run or plot did not pass (logs in `build/main/`) |
| `make startup` | runs the whole transistor loop from enable (190 cycles, 30 to 60 CPU-minutes a run) at three corners and both frequencies, one run a core, and prints each run's figures, failures too |
| `make test` | netlists, then runs the unit tests (`pytest`) beside `signoff run` on every configuration in `signoff/` (this is what `.ci/run` calls) |

A single bench at one corner runs with `signoff sim signoff/flaquad.toml BENCH --corner tt`.
While designing, `eval $(tclsh bench/hand_env.tcl tt build/dev/NAME)` sets up the same environment
for a hand run of any `bench/*.py` script.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells (schematic and symbol) |
| `spice/` | hand-written parents: `dline`, `td`, `railc`, `qed` and the analog top `flaquad_core` |
| `rtl/` | the controller, one module a file |
| `tb/` | the controller's Icarus benches and their runner |
| `bench/` | ngspice benches, plain decks or one Python script each, and the encoder wrapper for co-simulation (`bench/cosim/`) |
| `model/` | ngspice runner, waveform measurements, the loop and model figures (`figures.py`), the phase model and its bench (`phase.py`, `model.py`), the loop bench and plots |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted bugs in `tests/mutations/` that the figure tests must catch |
| `doc/` | design review, design failures, plots |

## Interface

| port | direction | meaning |
|---|---|---|
| `ref` | in | 300 to 600 MHz reference, any duty from 40 to 60 % |
| `rst_n` | in | enable from the converter; the controller releases it through a synchroniser |
| `out0`, `out90`, `out180`, `out270` | out | quadrature phases, each into a 150 fF sampling switch |
| `clk8` | out | reference divided by eight, the controller's clock |
| `addr[3:0]`, `wdata[7:0]`, `we` | in | register port, synchronous to clk8 |
| `rdata[7:0]` | out | register read data |

The `ref` pin drives stage 1 and one pfd receiver directly, and tap 8 drives the other receiver
with the same load, so tap 8 is judged against the pin itself. The condition of use is a driver:
you drive `ref` with a copy of the stage's restoring inverter (PMOS 6 µm, NMOS 3 µm, L 0.13 µm) on
flaquad's supply, close to the pin. Every bench and loop run drives the pin that way, from a
50 Ω source and a 2/1 µm inverter.

## Controller

The controller (`rtl/flaquad_ctrl.sv`) runs on clk8. After the enable it turns bias on with the
preset closed, waits four cycles, lets the detector run, votes five codes, picks the band from the
count and raises `run`: 116 reference cycles from the enable edge to the clk8 edge on which `run` rises, as
the logic bench measures (`band_choice_cycles`). Each detector bit is first replaced by the
majority of itself and its two neighbours, so one wrong flop can't move the count. The preset lasts
12 clk8 cycles before every run, which is three time constants of vctrl at 600 MHz. In acquisition
one `hi` sample steps a band down, one `lo` sample steps a band up, and two `harm` samples in a row
step a band down. One step back into a band already left is allowed; a second reversal stops
stepping with STATUS band gap, and a step beyond band 0 or 7 stops it with STATUS rail, lock low in
both. Sixteen in-window samples in a row give `lock`. When `ref_ok` falls (clk8 has stopped),
`lock` drops at once and the sequence measures again when clk8 returns. Once locked, the
sign-driven trim loop (auto-trim) first calibrates the comparator's offset, then walks each trim
code on decisions summed over both chop states, waiting 150 clk8 cycles after a sel or trim
change and 30 after a chop change. A skew between two codes reads decisive at both, so after a
phase's second turn between the same pair it holds its code. A decisive step away from the pair,
a write of its TRIM register or a restart of the trim loop (lock loss, hold, auto-trim off) lets it
move again. A skew that drifts back through the held pair is therefore followed only after such a
restart.

The logic bench runs the band and trim loops around its own behavioural line and also around the
phase model's fitted line, pump, vctrl node, rail ladder and detector at tt. These are read from
`tb/model_tt.txt`, which `model/logic_table.py` writes from the tt block runs (schematic, about
5 CPU-minutes). To write it again after a change to the line, pump or detector, run
`eval $(tclsh bench/hand_env.tcl tt build/logic_table)` and then `python3 model/logic_table.py`,
which prints the count, band and lock point for 600, 450 and 300 MHz that the bench's cases expect
(19, band 2, 0.6207 V; 24, band 4, 0.6447 V; 36, band 6, 0.6574 V in the table committed now).

The register port (`addr_i[3:0]`, `wdata_i[7:0]`, `we_i`, `rdata_o[7:0]`) is synchronous to clk8;
a read returns the register addressed on the clk8 edge before. STATUS flags are sticky and cleared
by writing one.

| addr | register | access | fields (reset value) |
|---|---|---|---|
| 0 | CTRL | read/write | [0] enable (1), [1] auto-trim (0), [2] hold (0), [3] force band (0), [4] restart (write 1, reads 0) |
| 1 | STATUS | [0] read, [7:1] write 1 to clear | [0] lock, [1] lost, [2] rail, [3] band gap, [4] harmonic seen, [5] no transition, [6] trim at end of range, [7] bad write |
| 2 | STATE | read | [2:0] sequencer state |
| 3 | COUNT | read | [5:0] last voted count |
| 4 | BAND | read/write | band in use; a write sets the forced band |
| 5 to 8 | TRIM0 to TRIM3 | read/write | [5:0] trim code (32) |
| 9 | THRESH_SEL | read/write | [2:0] band 1 to 7 (1) |
| A | THRESH | read/write | [5:0] least count of the selected band (16, 18, 20, 24, 28, 33, 40 for bands 1 to 7) |
| B | LOCKWIN | read/write | [4:0] samples to lock (16), [7:5] samples to lose lock (4) |

A write to addresses C to F, to STATE or COUNT, or of a value outside its field is ignored and
sets STATUS bad write.

The analog top `flaquad_core` takes each trim's `load` and the comparator's `cal` and offset trim
from the controller, and its `refok` one-shot on clk8 drives `ref_ok`. `band_gap` is a STATUS flag
and drives no block. In co-simulation the wrapper `rtl/flaquad_ctrl_cosim.sv` carries `ref_ok`
and the register port in `aux_in_v`, and the loads, `cal`, the offset trim, `band_gap` and the read
data in `aux_out_v`. Both ports are declared after the first five, so every earlier position in the
d_cosim lists is where it was.

## Design notes

The blocks, their ports and the budgets follow the architecture of the plan. The design review of
that plan and how each finding is covered are in `doc/design_review.rst`. Designs that did not work,
and why, are in `doc/failures.md`. Every open item is in `signoff/pending`.

The reference documents are cited by title only. The transition detector follows section II.B and
the five-sample filter section II.C of "A Wide-Range Duty-Independent All-Digital Quadrature-Phase
Clock Generator" (E. Kim, H. Chae, D. Shin, M. Song, C. Kim).
