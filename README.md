# flaquad

flaquad is a quadrature sampling-clock DLL for a four-way time-interleaved ADC on IHP SG13G2
(1.2 V ± 5 %, −40 to 125 °C). It takes a 300 to 600 MHz reference from the converter's PLL and
delivers four 50 % phases at 0, 90, 180 and 270°, each into a 150 fF sampling switch, for an
aggregate 1.2 to 2.4 GS/s. An eight-stage current-starved line locks to one reference period, so
taps 2, 4, 6 and 8 are 90° apart. A duty-independent 1-to-0 transition detector counts the period in
fixed cell delays at start-up and picks the line's coarse band from that count, so the loop cannot
lock on a harmonic.

```
ref ──► start ──► 8 × dl_stage (starved NAND + starved inverter + band caps) ── tap1..tap8
 │                    ▲ vn, vp ◄── dl_ctrl ◄── vctrl ◄── cp + Cf ◄── pfd ◄── refd (ref_pfd), fb (tap 8)
 │                    │                        │
 │                    b2 b1 b0                 └──► railc (hi, lo)
 │   taps ──► 4 × edge_comb ──► 4 × trim ──► 4 × obuf ──► out0 out90 out180 out270 (150 fF each)
 │                                                          └──► qed ──► qsign
 ├──► td: 64 × td_cell, 64 × tspc on ref ↑ ──► q[63:0]
 ├──► lockdet (taps 3, 5, 8) ──► early, late, harm
 └──► div8 ──► clk8 ──► flaquad_ctrl (SystemVerilog): count, vote, band, run, preset, lock
bias (beta multiplier) ──► cp
```

## Results

Every figure below is schematic (estimated wire loads, no layout yet) and comes from the first
whole `.ci/run` of this tree (`signoff run signoff/flaquad.toml`), except the cp, pfd, startpfd and
trimlatch rows, which come from `signoff sim` runs of those benches after their signoff entries were
corrected, and the duty row at fast, rerun with `signoff sim` after its band was set to band 3, the
band that the loop's detector count picked at 600 MHz there. The runs cover the three corners of the specification: tt (27 °C,
1.20 V), slow (ss, 125 °C, 1.14 V, passives worst) and fast (ff, −40 °C, 1.26 V, passives best).
The model rows, the skew rows and the logic's flow are not built yet and stand on the pending list
(`signoff/pending`), which CI prints. That first run ended `SIGNOFF FAIL`, for three causes that were
corrected after it (`doc/failures.md`, last section), and the whole of CI has not been run again
since. With every miss on the pending list a run ends `SIGNOFF OPEN`, which is not a sign-off. A dash
means that the run did not lock, so it gives no static phase error.

The loop runs are the whole transistor deck with the controller co-simulated in Icarus, from
enable through measurement, band choice and settling, for 240 reference cycles. Each took 28 to
57 CPU-minutes with eight runs sharing eight cores, which is above the plan's 30 minutes in most
runs; the two-run form that would replace them is not built yet. Where the loop misses, tap 8 settles at a fixed offset from the reference:
the pfd's receiving inverters delay the slow, starved tap 8 edge more than the sharper reference
edge. That offset, not the loop's settling, is the open design problem.

The two plots come from hand runs of the line and loop benches at tt (same schematic and scripts):
the tuning curves of every band, and the lock transient at 600 MHz.

![tuning curves](doc/tuning_tt.png) ![lock transient](doc/lock_tt_600.png)

| row (limit) | bench | tt | slow | fast | status |
|---|---|---|---|---|---|
| lowest frequency (≤ 300 MHz) | line | 137.8 | 84.3 | 276.1 | met |
| highest frequency (≥ 600 MHz) | line | 926.2 | 630.7 | 1317.6 | met |
| band overlap (≥ 15 %) | line | 60.7 | 56.8 | 39.3 | met |
| output duty, ref duty 40 and 60 % (48 to 52 %) | duty | 49.69 to 49.84 | 48.50 to 50.84 | 48.70 to 50.09 | met |
| trim reach (≥ 25 ps) | trim | 35.1 | 47.3 | 27.5 | met |
| detector settling (≤ 5 cycles) | tdc | 2 | 2 | 2 | met |
| shortest detector cell (≥ 60 ps) | tdc | 95.0 | 141.6 | 64.3 | met |
| detector span (≥ 3.8 ns) | tdc | 6.28 | 9.20 | 4.30 | met |
| lock from enable, 600 MHz (≤ 500 cycles) | loop | 125 | no lock (tap 8 +88 ps) | 143 | tt and fast met |
| lock from enable, 300 MHz (≤ 500 cycles) | loop | no lock (tap 8 −36 to −48 ps) | 132 | no lock (tap 8 −60 to −70 ps) | open |
| static phase error, 600 / 300 MHz (≤ 25 ps) | loop | 28.8 / – | – / 7.8 | 7.2 / – | open |
| lock at 600 MHz, ref duty 60 % (≤ 500 cycles) | loop60 | 118 | | | met |
| power at 600 MHz, detector off (≤ 10 mW) | loop | 4.01 | | | met |
| pump mismatch over the window (≤ 4 %) | cp | 0.12 | 0.29 | 0.17 | met |
| pfd reset (≤ 150 ps) and dead zone (≤ 2 ps) | pfd | 124 / 0 | 173 / 0 | 88 / 0 | reset open at slow |
| first compared pair wrong (0) | startpfd | 0 | | | met |
| false or missed harmonic flags (0) | lockdet | 0 / 0 | 0 / 0 | 0 / 0 | met |
| rail comparator errors (0) | railc | 0 | 0 | 0 | met |
| trim edge moved by a code change (≤ 1.6 ps) | trimlatch | 41 | 70 | 30 | open |
| qed wrong signs (0) | qed | 7 | 8 | 8 | open |
| logic bench failures (0) | logic | 0 | | | met |
| spacing before and after trim, bandwidth, model lock, jitter, model agreement, flow slack | | | | | not built yet |

## Use

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with Icarus co-simulation (`d_cosim`),
xschem, Icarus Verilog, Yosys, Python 3 with numpy, matplotlib and pytest, and the `signoff`
command, which is the project's sign-off. Only a run that ends `SIGNOFF PASS` is signed off. Both
commands below install the Python packages they import (numpy, pytest, matplotlib) when they are
missing, and `.ci/run` also installs the Debian packages it uses.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaves, runs the line and loop benches at the typical corner (about 80 CPU-minutes) and draws the plots into `doc/` |
| `make test` | netlists, runs the unit tests (`pytest`) and then `signoff run` on every configuration in `signoff/` (this is what `.ci/run` calls) |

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
| `bench/` | ngspice benches, one Python script each |
| `model/` | ngspice runner, waveform measurements, the loop bench and plots |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design review, design failures, plots |

## Interface

| port | direction | meaning |
|---|---|---|
| `ref` | in | 300 to 600 MHz reference, any duty from 40 to 60 % |
| `rst_n` | in | enable from the converter; the controller releases it through a synchroniser |
| `out0`, `out90`, `out180`, `out270` | out | quadrature phases, each into a 150 fF sampling switch |
| `clk8` | out | reference divided by eight, the controller's clock |

The loop benches drive `ref` through a 0.8/0.4 µm inverter with 20 fF, whose edge is close to the
taps' edge at 600 MHz. A sharper reference edge moves tap 8 against the reference (see above), so
this is a condition of use until the reference path is slew-matched.

## Design notes

The blocks, their ports and the budgets follow the architecture of the plan. The design review of
that plan and how each finding is covered are in `doc/design_review.rst`. Designs that did not work,
and why, are in `doc/failures.md`. Every open item is in `signoff/pending`.

The reference documents are cited by title only. The transition detector follows section II.B and
the five-sample filter section II.C of "A Wide-Range Duty-Independent All-Digital Quadrature-Phase
Clock Generator" (E. Kim, H. Chae, D. Shin, M. Song, C. Kim).
