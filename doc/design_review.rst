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
     - ``loop`` bench, every corner at 300 and 600 MHz: prints the four rising-edge spacings and
       each duty of the buffered outputs over the last 16 cycles. ``duty`` bench at every corner.
   * - R2
     - At slow, 600 MHz and 60 % duty, retiming ``run`` on opposite edges lets the pfd pair fb n
       with ref n+2 and pump toward D = 2T.
     - high
     - One ``start`` chain: ``run_line`` on ref falling, ``en_pfd`` from ``run_line`` on the next
       ref rising edge.
     - ``startpfd`` bench at tt, 600 MHz, duty 40 and 60 %, delay from clk8 to run swept from 0 to
       T (``pair_errors``). Other corners: pending.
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
     - Not built yet (model sweep of bandwidth over lock points).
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
     - ``lockdet`` bench at 300 and 600 MHz, duty 40, 50 and 60 %, every corner (``harm_false``,
       ``harm_missed``; 30 cycles a case, because the sources repeat exactly after warm-up), and the
       ``loop60`` run at tt, 600 MHz and 60 % duty.
   * - R10
     - One sample of hi, lo or harm steps the band while locked, so a supply dip stops the clocks.
     - medium
     - After lock, four samples in a row are needed, then the sequence restarts at measurement.
     - Logic bench ``tb/ctrl_tb.sv``. The model run with a supply dip is not built yet.
   * - R11
     - A trim code changing on clk8 can land while an edge passes and move it by up to 25 ps.
     - medium
     - Each trim cell latches its code while its own phase is low.
     - ``trimlatch`` bench at every corner (``glitch_ps``). It fails: one latch a bit can't stop
       skewed bits from straddling its closing edge. On the pending list.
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
