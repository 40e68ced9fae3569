Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand, with figures from the
kit's Liberty and model files, and reported only faults that they could show with a failing case.
Each fault was fixed in the plan. No fix eases a limit of the specification. The table gives each
failing case, its severity, the fix, and the bench or run that covers it in this project. A bench
named here is listed in ``signoff/flaquad.toml``; "not built yet" means that the covering test is on
the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and 600 MHz an input gate of 60 ps outside the taps but inside the locked delay makes
       the tap 8 to tap 2 spacing 45 ps long and moves two duties by g/2T.
     - high
     - Every stage starts with the same NAND. Stage 1 takes ``run_line`` and stages 2 to 8 tie it
       high. ``ref_pfd`` replicates the tap 8 to pfd path.
     - ``loop`` bench, every corner at 300 and 600 MHz: the step run's four rising-edge spacings of
       the phases and each phase's duty over its last 16 cycles, with row ``spacing_nominal`` (at
       most 20 ps at 600 MHz, printed at 300 MHz). ``duty`` bench at every corner.
   * - R2
     - At slow, 600 MHz and 60 % duty, retiming ``run`` on opposite edges lets the pfd pair fb n
       with ref n+2 and pump toward D = 2T.
     - high
     - One ``start`` chain: ``run_line`` on ref falling, ``en_pfd`` from ``run_line`` on the next
       ref rising edge.
     - ``startpfd`` bench at every corner, 600 MHz, duty 40 and 60 %, delay from clk8 to run swept
       from 0 to T (``pair_errors``).
   * - R3
     - A pfd built from kit flops has 0.45 to 0.6 ns of reset overlap at slow, which times 3 to 8 %
       pump mismatch gives 15 to 48 ps of static phase error.
     - high
     - Transistor pfd with a 100 to 150 ps reset at slow, replica-matched pump, window top at most
       0.80 V.
     - ``pfd`` bench (``reset_ps``, ``dead_zone_ps``) and ``cp`` bench (``mismatch_pct`` across the
       window), both at every corner; ``loop`` bench ``spe_ps``.
   * - R4
     - A band union of 220 to 820 MHz at tt reaches only about 585 MHz at slow.
     - high
     - Union of about 190 to 960 MHz at tt, 7 to 8 bands of at least 1.5x, overlap of at least 20 %.
     - ``line`` bench at every corner.
   * - R5
     - With the window reaching into weak inversion the loop bandwidth spreads about 9x inside a
       band at fast.
     - high
     - Window kept in strong inversion (0.45 to 0.62 VDD), range recovered by more bands, bandwidth
       from the discrete-time response.
     - ``model`` bench, bandwidth over every band and lock point at every corner: least 4.4 MHz,
       greatest 36.8 MHz at tt and 150 MHz at fast, so the spread is still too wide (pending).
   * - R6
     - XORs of the phases mix falling edges into the skew measure and can't see a stage-pair error.
     - high
     - A toggle on each phase's rising edge, then XORs of adjacent toggles.
     - ``qed`` bench (sign of planted spacing errors of ±5 ps). It gives wrong signs and is on the
       pending list. The skew bench with 30 seeds is not built yet.
   * - R7
     - Requiring both chop states to agree leaves a dead band as wide as the comparator offset.
     - high
     - Decisions summed over both chop states.
     - Not built yet (skew bench, trim loop in the logic).
   * - R8
     - The 64-flop clock tree lags tap 0 by about one cell, so q0 samples its own clock edge.
     - high
     - The encoder takes the first 1-to-0 transition at index 8 or more that follows a 0-to-1.
     - ``tdc`` bench with the tree's wire loads at 300 and 600 MHz, duty 40 and 60 %, and with the
       flop clock delayed by one and two cells.
   * - R9
     - At 600 MHz and 60 % duty tap 3 falls inside the flop's setup before the sampling edge, so a
       true lock reads as harmonic.
     - high
     - harm = tap3 and not tap5, on two samples in a row.
     - ``lockdet`` bench at 600 MHz, 60 % duty and 300 MHz, 40 % duty, every corner: D from 1.5T
       down to 0.5T after a start (``harm_false``) and a start at 2T (``harm_missed``), and the
       ``loop60`` run at tt, 600 MHz and 60 % duty.
   * - R10
     - One sample of hi, lo or harm steps the band while locked, so a supply dip stops the clocks.
     - medium
     - After lock, four samples in a row are needed, then the sequence restarts at measurement.
     - Logic bench ``tb/ctrl_tb.sv``. The ``model`` bench runs a 50 mV, 100 ns dip at 600 MHz (band
       unchanged at every corner) and 300 to 600 MHz reference steps (relock within 147 cycles).
   * - R11
     - A trim code changing on clk8 can land while an edge passes and move it by up to 25 ps.
     - medium
     - Each trim cell latches its code while its own phase is low.
     - ``trimlatch`` bench at every corner (``glitch_ps``), met since the cell registers the code
       under a synchronised load (R18).
   * - R12
     - The full trim walk over 30 samples needs 25 to 100 CPU-hours.
     - high
     - Split per sample into a short line run and a qed threshold run. The full walk on three seeds
       is a make target.
     - Not built yet (skew bench).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the toggles reset to 0 and the phases rising in the order 90, 180, 270, 0, the XOR of
       the 0 and 90 toggles is high for 3T/4, so trim 1 runs to the end of its range.
     - high
     - The 0 to 90 pair uses an XNOR (the complement of one toggle), so every average measures one
       rising-edge spacing.
     - ``qed`` bench, with run released before the first edge and the phases starting 90, 180, 270,
       0. Its averages sit together near 0.75 VDD, so no gate measures 3T/4, but the bench still
       gives wrong signs for other reasons (pending).
   * - S2
     - The trim can step every 27 ns while the qed averages need about 350 ns to settle, so the code
       swings instead of settling.
     - medium
     - The qed time constant is stated (402 ns at tt, in ``spice/qed.sp``), and the trim loop
       must wait at least five time constants after each step before it uses a decision.
     - Not built yet (trim loop in the logic, calibration in the model).

Review of the first loop
------------------------

The first transistor loop was reviewed after it landed, by reading its netlists, RTL and benches and
by short runs of single blocks. Rows R26 and later come from later readings of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The pfd's receivers and stage 1 saw a sharp reference against slow starved tap edges, so
       tap 8 settled 36 to 88 ps off the reference.
     - high
     - Each stage is one starved NAND with its band capacitors and one restoring inverter. The
       ``ref`` pin drives stage 1 and one pfd receiver, tap 8 the other with the same load, and
       ``ref_in`` buffers only the detector and the divider.
     - ``stages`` bench (``stage1_err_ps``) and the ``loop`` bench at every corner and both
       frequencies, judged at the pin.
   * - R14
     - The pfd and pump give net up charge at zero phase error, about 16 ps of static error at
       slow.
     - high
     - Both switch pairs of the pump make before they break, with equal main-switch windows.
     - ``pfdzero`` bench (``zero_charge_ps``), every corner. The fault
       ``tests/faults/up_break_before_make.patch`` breaks the up pair before it makes and must
       fail it.
   * - R15
     - The range at slow rested on 2 fF of tap wire.
     - high
     - Wire loads from the planned placement (15 fF a tap), band 0 at least 720 MHz at slow.
     - ``line`` bench with 15 fF a tap, row ``range_high_margin`` (R35, pending).
   * - R16
     - The preset after a band step lasts one clk8 against a 36 to 50 ns time constant.
     - high
     - Preset for at least three time constants, or a buffered vpre.
     - The controller holds the preset 12 clk8 cycles before every run (``logic`` bench). The loop
       case that starts one band off is not built yet (pending).
   * - R17
     - The StrongARM's latch loads one side by its state, about 8 mV of hysteresis.
     - high
     - The latch is driven through two equal inverters. qed gets a 6-bit offset trim and a ``cal``
       path.
     - ``sacmp`` bench (hysteresis, offset after calibration), every corner. ``qed`` deck by hand
       (not in CI: about 72 CPU-minutes a corner, pending). The spacing gates still read the
       0 to 90 spacing short (pending).
   * - R18
     - Trim bits skewed by 100 ps straddle the latch's closing edge.
     - medium
     - Code and ``load``: the cell registers the code on its phase's falling edge while the
       synchronised load is high.
     - ``trimlatch`` bench, every corner.
   * - R19
     - Band stepping has no exit but lock.
     - high
     - One reversal, then STATUS.band_gap (STATUS.rail at the ends), lock low.
     - ``logic`` bench: a period between two bands, and a step beyond each end.
   * - R20
     - One wrong detector flop sets the count in every sample.
     - high
     - Majority of each bit and its two neighbours before the scan.
     - ``logic`` bench: the review's case (q15 stuck low, q10 stuck high) keeps the count. The
       ``tdc`` bench co-simulates the encoder alone, without the filter.
   * - R21
     - The logic bench replaces the shipped band table with its own.
     - medium
     - One table, each threshold tested at t−1 and t.
     - ``logic`` bench, on the shipped table (the reset value of the threshold registers).
   * - R22
     - A stopped reference leaves ``lock`` high.
     - medium
     - ``ref_ok`` from a retriggered one-shot on clk8 drops lock at once.
     - ``logic`` bench stopped-clock case; ``refok`` bench (drop within 107 ns, no false drop),
       every corner. The leaf is not in the analog top yet (pending).
   * - R23
     - The loop check takes 44 to 62 CPU-minutes a corner, and CI 76 minutes.
     - high
     - Two-run form in CI, every CI bench within 20 CPU-minutes, the run from enable as
       ``make startup``.
     - The ``loop`` bench is the two-run form with its step run, every corner and both
       frequencies; the run from enable is ``make startup``. The README records the CPU time of
       each bench.
   * - R24
     - The stock flow's reader rejects a function ``return``.
     - medium
     - Plain assignment, or the slang front end.
     - The vote assigns to the function name. The flow itself is not built yet (pending).
   * - R25
     - The lock-time budget left out reset and bias before measurement.
     - medium
     - Budget from enable, one band step within 150 cycles.
     - ``model`` bench lock sweep from enable, from the table's band and each neighbour, every
       corner (worst 359 cycles at tt).
   * - R26
     - Judging lock against a stage 0 output instead of the pin would hide 0.24 ns.
     - high
     - No stage 0 and no buffer between the pin and the line; the rows stay at the pin.
     - ``loop`` bench measures tap 8 against ``ref`` itself.
   * - R27
     - spe_ps from a run with a behavioural line can't see edge, receiver or loading errors.
     - high
     - spe_ps from the transistor run.
     - spe_ps comes from the step run: the loop path on transistors, line, receivers,
       combiners and tap loads included, over its last 16 cycles. The settling run's
       behavioural line is fitted behind the pfd's receivers, so its lock point agrees with
       the transistors' (``doc/failures.md``, Loop).
   * - R28
     - A settling run with only the line and div8 behavioural does not fit CI.
     - high
     - The settling run starts at the band choice with td off.
     - ``loop`` bench: the settling run starts at the band choice from a preset run, td off
       and the detector's word held, 85 cycles.
   * - R29
     - step_err_pct as a share of the step can't fail.
     - high
     - Share of the transistor run's largest error after the first cycle.
     - ``loop`` bench step run: 100 ps step, 40 cycles after it (80 would not fit the bench's
       20 CPU-minutes), against ``phase_step`` started from the transistors' own error four
       cycles before the step. The row misses (pending).
   * - R30
     - The ten-cycle run starts from the fitted line's vctrl and with td off.
     - medium
     - Offsets from the transistor line bench, signs against the first cycle's error.
     - ``loop`` bench at 600 MHz: one run of every block aimed 40 ps late from the settling
       run's offset and the line's delay gain, the sign judged on its first cycle, the detector
       on from cycle 6 for its count, power before that.
   * - R31
     - An edge range at the pin does not make its edge match a restored tap's.
     - high
     - The pin is driven by a copy of the restoring inverter and loaded like a tap.
     - ``stages`` bench and every loop run use that driver; ``dline`` loads the pin like tap 8.
   * - R32
     - Two starved gates and a restoring pair a stage can't reach the range.
     - high
     - One starved NAND and one restoring inverter a stage, with matched starving currents.
     - ``line`` bench (range, overlap) and ``stages`` bench (``pulse_min_pct``), every corner.
   * - R33
     - The starved NAND waits for the top of its input edge, so stage 1, fed by the sharp pin,
       is faster than the stages fed by slow taps.
     - high
     - Input devices sized where the range allows, and the trim takes the rest. A wider MNA cut
       the gap at slow from 25.1 to 15.8 ps on the stage with the freed pull-down, but made tap 8's
       falling edge lag, so none of the three attempts was kept (design failures).
     - ``stages`` bench (``stage1_err_ps``), every corner: 14.5 ps at tt, 21.2 ps at slow and
       10.0 ps at fast on schematic, against 3 ps (pending).
   * - R34
     - The pfd receivers' delay depends on their input edge, so tap 8's slower edge reads late
       and makes most of the static phase error at slow, 300 MHz.
     - high
     - A receiver that compares its input with half supply at high gain, within 12 ps between a
       70 ps and a 300 ps edge at every corner.
     - ``receivers`` bench (``edge_skew_ps``, row ``receiver_edge``), every corner, and the
       ``loop`` bench's static phase error. The shipped inverter receiver gives 82.3 ps at tt,
       77.5 ps at slow and 78.1 ps at fast, and no attempt has yet met the row with a delay, a
       fall delay and a current that the loop can take (pending, design failures, Loop core).
       The closest hand runs, a complementary two-stage comparator at 90 to 135 µA, give +1.9 ps
       at tt, −1.2 ps at slow and +6.5 ps at fast, with a rise delay of 0.64 ns at slow.
   * - R35
     - Band 0 at slow stops at 652 MHz with 15 fF of wire on each tap, against the 720 MHz that
       leaves 600 MHz after extraction.
     - high
     - The stage with the freed pull-down (MNB 10 µm, MPB 1 µm, MPS1 20.4 µm, binary band
       capacitors of 18, 55 and 136 fF) and its band table reached 742.1 MHz, and comes back once a receiver meets R34,
       because with the present receivers it moves the static phase error at slow, 300 MHz to
       28.5 ps.
     - ``line`` bench, row ``range_high_margin`` (band 0 at least 720 MHz at slow): 644.27 MHz at
       slow on schematic with the thermometer bands (pending).
   * - R36
     - The loop gain spreads 10 times across the vctrl window (bandwidth 4.4 to 150 MHz, 0.87 a
       cycle at fast), because the line's delay gain falls where the NAND's stack takes over.
     - high
     - The pump's unit follows the line's current relative to its value at vpre: two replicas of
       the starving NMOS, one at vctrl and one at vpre, scale the bias, above a floor of 1.5 times
       the vpre replica that keeps pfd_zero_charge at fast. The cp bench prints the pump current
       across the window.
     - ``model`` bench, rows ``bandwidth_low`` and ``bandwidth_high`` over every band and lock
       point: 7.20 to 29.44, 5.89 to 22.02 and 11.55 to 83.84 MHz at tt, slow and fast on
       schematic (CI run of commit 559f9f5). ``bandwidth_high`` misses at fast and stays pending
       after three recorded attempts, because the net charge at zero error does not scale with the
       pump current.
   * - R37
     - The two-run check printed the count instead of judging it, ran the ten-cycle run at 600 MHz
       only, and went on when its line fit failed.
     - high
     - The ten-cycle run on every block at both frequencies. The count that the co-simulated
       encoder gives at the first clk8 edge after cycle 5 is judged against the bench's own
       detector run (within one) and mapped to the run's band, and the first correction's sign
       against tap 8 − ref − spe_ps. The settling run takes the closest of the behavioural line's
       trims, and a line still 10 ps or more off after them fails the bench.
     - ``loop`` bench, rows ``count_errors`` and ``sign_errors`` (each at most 0), every corner at
       600 MHz; at 300 MHz by hand only, as CI's budget does not hold the run (pending). Hand runs:
       count 19 against 19 at tt, 600 MHz, 25 against 24 at slow, 300 MHz and 50 against 50 at fast,
       300 MHz once the detector run stepped at 33 ps, sign right in each.
   * - R38
     - The lock sweep started only from the table's band and its neighbours, and the harmonic
       flag tap3 and not tap5 can't see D = 3T. At slow, 600 MHz starts in bands 5 to 7 settle at
       three periods with lock high, and starts three or more bands off take 501 to 861 cycles.
     - high
     - The sweep starts in every band at vpre and at both ends of the window, 300 to 600 MHz, and
       a delay that settles at a whole number of periods other than one counts as a harmonic lock
       with or without the lock flag. The harmonic flag is also raised by a period check after
       each start (R47).
     - ``model`` bench, rows ``lock_time`` and ``harmonic_lock``, every corner. The sweep steps
       50 MHz and adds a frequency 0.1 % past each end of each band's window, where the slowest
       locks come from: 302, 329 and 287 cycles at tt, slow and fast on schematic, no harmonic lock
       (CI run of commit 559f9f5). With the earlier controller the same sweep gave 15, 67 and 0
       harmonic locks and 17, 59 and 24 starts without lock.
       ``lockdet`` bench at 2T, 3T and 4T (``harm_missed``), every corner.
   * - R39
     - model_agreement failed mostly from its bench: the start kicked vctrl, the model started off
       the transistors' error, and railc's kicks showed as 8-cycle bumps.
     - high
     - Sixteen cycles before the step, the model started from the transistors' error four cycles
       before it, and railc's clock held in the step run.
     - ``loop`` bench, row ``model_agreement``, every corner and both frequencies. Hand runs: 18.7 %
       at slow, 300 MHz and 44.3 % at tt, 600 MHz, where the transistors' kick still peaks a cycle
       after the model's (pending).
   * - R42
     - The lock detector's window is lopsided: at slow and 600 MHz early sets at T − 90 ps and late
       at T + 50 ps, because the two flags use different delay chains and setup paths.
     - high
     - Two flops of one form with the roles of refd and fb swapped: each is clocked by a buffer
       pair on its own receiver and samples the other receiver through an rppd and a cap.
     - ``lockdet`` bench, rows ``lockdet_early`` and ``lockdet_late`` (25 to 55 ps), every corner,
       D stepped 5 ps a cycle at 600 MHz, 40 % duty and 300 MHz, 60 % duty: early 37.2 to 40.9,
       30.2 to 41.2 and 37.6 to 38.0 ps, late 47.8 to 49.1, 43.8 to 49.8 and 42.0 to 42.4 ps at tt,
       slow and fast on schematic (CI run of commit 559f9f5).
   * - R43
     - The trim loop dithers between two codes. With phase 1 5.5 ps late, trim 1 read 27, 26, 27,
       26, one visit every 639 clk8 cycles, a 1-LSB square wave at about 59 kHz.
     - medium
     - The first fix, a turn back only after two decisive visits in a row, still dithers at half
       the rate (R54), so R54's hold replaces it.
     - ``logic`` bench, as R54. The controller before the hold changed trim 1 18 times in 18
       visits of that case and was still changing it 315 clk8 cycles before the end.
   * - R44
     - The loop and model figures were worked out inline in the bench scripts, so a flipped
       receiver-skew sign, a doubled spe_ps or pump charge and a halved loop gain left every unit
       test passing.
     - high
     - Each calculation is a small function on edge, error or charge arrays, with known-answer
       tests in both signs.
     - Unit tests of the settling run's pin error and lock count, spe_ps, step_err_pct, the pump's
       charge per cycle, the vctrl node's capacitance, the loop gain and the readers of the files
       that ngspice writes. A flipped skew sign, a doubled spe_ps and a doubled pump charge are
       planted in a copy of the model code, and their tests must fail there.
   * - R45
     - Checks that could not fail: a unit test reran the logic bench, R1's spacings were printed
       by ``make startup`` only, and the sacmp hysteresis, the delayed-clock tdc runs, the supply dip
       and the reference steps are printed but judged nowhere.
     - medium
     - The logic test is gone (the ``logic_bench`` row judges the bench), and the spacings are a
       row of the loop bench (R1).
     - Unit tests and the ``loop`` bench. The sacmp hysteresis, the delayed-clock tdc runs, the
       supply dip and the reference steps are printed only (pending).
   * - R46
     - The line bench can't run at a corner it was not tuned for: the typical guess of the run
       length lost the edge at the window bottom.
     - medium
     - Each run is sized from the previous measurement, and a point that lost its edge runs again
       at three times its period.
     - ``line`` bench at slow without a corner factor: band 0 runs twice, and fmin_mhz (95.86),
       fmax_mhz (652.16 against 652.30) and overlap_pct (27.93 against 27.89) stay within the
       transient's step control of the corner-scaled run (schematic). Unit tests size a band from
       the typical guess at 0.5 to 9 times its delay.
   * - R47
     - The tap terms can't see D = 4T. At slow, 600 MHz a start in band 7 near its slow end settles
       at 4T with every tap edge on a reference edge at 50 % duty.
     - high
     - After each start, a second refd edge between en_pfd and fb's first edge is a harmonic, and
       the flag holds until en_pfd falls. The phase model's detector does the same.
     - ``lockdet`` bench: a start at 2T, 3T and 4T (``harm_missed``), and a start at 1.5T with D
       moved down to 0.5T (``harm_false``), every corner. ``model`` bench, row ``harmonic_lock``,
       every corner, from every start band: 0 at every corner with the period check (CI run of
       commit 559f9f5), where without it the model settled 14 starts at tt and 59 at slow at three
       periods.
   * - R48
     - The lock budget from a far start band does not close. Each step holds the preset for 12
       clk8 cycles and waits for a flag, about 120 cycles, and seven steps need 687.
     - high
     - The first flag after a band choice re-picks the count's band, which costs one preset and
       needs no second preset level. Later flags step one band, and a forced band never steps.
     - ``logic`` bench: starts upset to bands 7 and 3 at 600 MHz and to band 1 at 300 MHz re-pick
       and lock within 500 reference cycles (372 to 404), and bands 7 and 3 forced at 600 MHz keep
       their band through every flag. ``model`` bench, row ``lock_time``, every corner. A start
       in a band that holds the period only at the very end of its window can lock there and lose
       lock later as vctrl creeps past the rail comparator's threshold. In the phase model on the tt
       block runs, 529.8353 MHz from band 3 raises lock at cycle 283, loses it at 419 and settles
       in band 2 at 527. This window is about 0.2 kHz wide at each band end, and the sweep's grid
       does not hit it (pending).
   * - R49
     - The receiver budget had no design behind it.
     - high
     - A 12 ps budget that keeps the 20 % margin with the measured other terms, and a bench that
       holds the receiver to it.
     - ``receivers`` bench, row ``receiver_edge`` (at most 12 ps), every corner.
   * - R50
     - Ten cycles give one clk8 sample, and a rest point 24 ps early makes a right pull read as a
       wrong sign.
     - high
     - The count at the first clk8 edge after cycle 5 against the bench's detector run, and the
       sign against tap 8 − ref − spe_ps. The detector comes on before cycle 5, so its word is whole
       at that edge.
     - ``loop`` bench, rows ``count_errors`` and ``sign_errors``.
   * - R51
     - Two ten-cycle runs and a long step run at both frequencies would pass the bench's 20
       CPU-minutes.
     - high
     - One bench entry a frequency, the ten-cycle run at 600 MHz only, a settling run of 60 cycles
       at 300 MHz, and a step run of 56 cycles (40 after the step) in which lockdet is its input
       load alone.
     - The README records each entry's CPU time.
   * - R52
     - Swapping the window flops' roles does not centre them when tap 8's edge is slow: about
       −63/+17 ps at 300 MHz with the first cut's own input inverters.
     - medium
     - The window flops take the outputs of copies of the two pfd receivers, on the pin and on
       tap 8. On the pfd's own receivers the detector's inputs moved the pfd's zero by 12.6 ps at
       slow, 300 MHz, because the fb receiver slows more under load.
     - ``lockdet`` bench with tap 8's edge at 300 ps (20 to 80 %) into one ref_pfd and the pin's
       stated driver into the other. The window is measured from where fb and refd rise together,
       which is where the pfd sees zero error.
   * - R54
     - "Turn back after two decisive visits" still dithers. With a skew between codes 26 and 27 the
       code turns every second visit, a 1-LSB square wave at about 29 kHz.
     - medium
     - Each phase keeps the direction of its last step and whether its last one or two steps
       turned back. The second turn between the same pair is taken, since it rests on the
       neighbours' latest codes, and the phase then refuses every step back into the pair. A
       decisive step away from the pair, a write of its TRIM register or a restart of the trim
       loop (lock loss, hold, auto-trim off) re-arms it.
     - ``logic`` bench, row ``logic_bench``. Phase 1 5.5 ps late steps from 32 down to 26, back
       to 27 and down to 26, then holds with no code change in the last 8 visits of every phase,
       at 600 and 300 MHz. The walk with skews +5, −3 and +2 ps ends at 27, 35 and 30 undisturbed,
       after a hold and after a lock loss part-way through, and with 96 comparator flips among
       its first 1,024 chop decisions (seeds 1, 2 and 3). A gate 4 ps short ahead of the chopper
       settles the codes at 35, 34 and 33, where every gate reads alike. A skew step of +3 ps
       after the hold re-arms phase 1, which settles at 24. A step of −3 ps asks it to go back
       through the pair and is refused until the loop restarts, a listed miss of the bench
       (pending).
   * - R55
     - The step metric is half as sensitive as first stated.
     - low
     - A model with half the loop gain misses by about 28 %, and one with a quarter too little by
       about 12 %.
     - ``loop`` bench, row ``model_agreement`` (stated as it is).
   * - R56
     - Fast transistors at 125 °C shrink the line's tuning: bands 0 to 2 overlap 5 % and band 7
       misses 300 MHz.
     - high
     - Seven thermometer-decoded band steps, each 1.39 times the last, and refitted thresholds.
     - ``line``, rows ``range_low_hot`` and ``band_overlap_hot``. ``railhold``, row ``rail_hold_hot``.
