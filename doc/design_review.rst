Design review
=============

The plan of murline was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. The table keeps each fault they showed, with its failing case, its
severity, the fix taken into the plan and the test or run that covers it. A second review of the
plan added the cases R2-1 to R2-5, and a review of the first transistor loop, read at its netlists
and waveforms, added LR-01 to LR-08. Where the covering test or run is not built yet, the entry says
so, and the matching item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-01
     - One 0.9 to 1.7 V window served band acceptance and loss of lock. A band accepted at 0.905 V
       trips loss of lock after 5 mV of drift and restarts the search.
     - serious
     - Acquisition window 1.05 to 1.55 V for search and lock, lock window 0.9 to 1.7 V for loss
       of lock. cp_window has four comparators.
     - The four thresholds are measured by the ``cp`` block bench. The cocotb case (lock near the
       acquisition edge, then drift) is not built yet, and the line rows are not built yet.
   * - DR-02
     - The input clock stops while locked. clk_logic stops with it, lock stays asserted and vctrl
       rails, and loss of lock is never set.
     - serious
     - vctrl outside the lock window sets lol and clears lock asynchronously.
     - Not built yet: the cocotb case that stops and restarts the input clock.
   * - DR-03
     - A delta-VBE bias is PTAT. A ladder on it moves the window to 0.70 to 1.32 V at -40 C and the
       preset above the 2.375 V rail at 125 C.
     - serious
     - A bandgap sets every tail, the replica swing, the preset, vfix and all thresholds.
     - Bias bench ``bias`` at every corner (see below), and the line rows once built.
   * - DR-04
     - The detector pairs edges correctly only for delays from T/2 to 3T/2. Band 0 at ff_cold and a
       band 4 search step at ss leave that interval.
     - serious
     - Successive approximation from band 4 with a 13% linear step and a spread under 1.7, a
       wrong pattern counts as a miss, a linear scan before search_fail, and the model simulates
       the pairing.
     - Not built yet: rows search_pairing and lock_time, and the cocotb case at 1.6 GHz with
       ff_cold parameters.
   * - DR-05
     - The guard sampled the serializer's own phase nets, and the added load slowed ph8 by 9.4 ps
       on the wrap pair.
     - serious
     - A separate small guard inverter in every converter, and nine sampler flops beside the
       converters.
     - Built in ``cml2cmos`` and ``phases``. The loop bench carries the guard and sampler loads. The
       spacing bench is not built yet. The ``phases`` bench shows the samplers misreading the guard
       at ss_cold with a 2.2 GHz input, which is still open.
   * - DR-06
     - Every npn13G2 instance has a 10% area error whatever its size, which gives 7.5 to 10 ps of
       spacing error with single-instance pairs.
     - serious
     - Every npn in the timing path is at least four repeated instances, with no ``m=``.
     - Built in dl_stage, dl_tap, cml2cmos and pfd_ff. The row phase_spacing_mismatch is not built
       yet.
   * - DR-07
     - A loop deck sized by the logic's counters runs 30 to 80 minutes a corner.
     - serious
     - The deck starts near lock with preset codes, a 20 ns slice is timed first, and the two-run
       form is planned.
     - The ``loop`` bench prints its CPU time (``cpu_s``) at every corner, and the README records
       it. The deck holds band and trim at preset codes and starts about 30 ps from lock. The
       register writes through the logic are not built yet.
   * - DR-08
     - Taps outside the drawn row slowed stage 8 alone by 2.3 ps.
     - moderate
     - All nine taps are dl_tap cells inside vcdl, with matched tap0 and tap8 routes.
     - Built in ``vcdl``. The extracted line is not built yet.
   * - DR-09
     - The continuous-time estimate of the bandwidth reads 56 MHz where the discrete loop gives 68
       MHz at ff_cold.
     - moderate
     - Bandwidth from the exact discrete response, nominal 40 MHz.
     - Not built yet: rows bandwidth_low and bandwidth_high.
   * - DR-10
     - A SETTLE of 1 or 2 reads the synchroniser while it still holds the preset's state.
     - moderate
     - SETTLE counts from the first synchronised sample after release and is at least 3.
     - Not built yet: the cocotb case writing SETTLE = 1.
   * - DR-11
     - Trim code 0 gave no pump current, so the loop opened.
     - moderate
     - I_cp = icp_ref (trim + 1) / 8.
     - The ``cp`` block bench measures the pump at trim 0. The cocotb case writing TRIM = 0 is
       not built yet.
   * - DR-12
     - At 125 C with 2.625 V and 1.14 V the converter input puts more than 1.32 V on an sg13_lv
       gate.
     - moderate
     - A temperature-flat level shift, and the crossing joins ``make crossings``.
     - Not built yet: ``make crossings``.
   * - DR-13
     - A static supply bench hides 0.28 ps/mV of supply sensitivity at 10 MHz.
     - moderate
     - vpb decoupled to vdd25, a replica loop well above 10 MHz, and a transient ripple bench.
     - Not built yet: stretch row supply_ripple.
   * - DR-14
     - 115 fF of steering nodes at 5 mV of amplifier offset gives 1.4 ps of static phase error.
     - moderate
     - Amplifier offset under 2 mV.
     - The ``cp`` block bench measures the charge per cycle with the amplifier on and in
       fallback; row static_phase_error on the ``loop`` bench.
   * - DR-15
     - The line's random jitter is 0.19 to 0.22 ps, so the total is about 0.31 ps against 0.3 ps.
     - moderate
     - None within the power row. Recorded as at risk.
     - Not built yet: stretch row random_jitter.
   * - DR-16
     - 12% band steps with 1.35 tuning give 46 to 71% overlap and leave the corner spread
       unchecked.
     - moderate
     - The band plan is built from the spread and the acquisition window.
     - Not built yet: rows range_low, range_high and band_overlap.
   * - DR-17
     - Mismatch of the taps and detector clock pairs gives about 2.7 ps of random offset between
       tap8 and tap0, and no row measures it.
     - moderate
     - Four-instance taps and detector clock pairs, and a recorded sweep of the static phase error
       under mismatch.
     - Not built yet: the ``make`` sweep.
   * - DR-18
     - Eight unconstrained routes to the guard can skew by more than a 57 ps phase step.
     - moderate
     - The first sampling stage sits beside the converters.
     - Built in ``phases``. The loop deck with the RTL guard is not built yet.
   * - R2-1
     - A short excursion outside the lock window, or a frequency move during the lock count, leaves
       lock low over a good loop.
     - serious
     - The restart follows a sequencer state, with a timeout on the lock count.
     - Not built yet: the logic and its cocotb cases.
   * - R2-2
     - A band acquired at -40 C leaves the lock window at 125 C because the V-to-I input drop
       drifts.
     - serious
     - dl_vi holds vctrl across its rppd with an amplifier, so no device drop adds to vctrl.
     - Not built yet: the line-bench check across temperature.
   * - R2-3
     - A signed static phase error lets a large negative error pass its row and improve the
       spacing goal.
     - serious
     - ``spe_ps`` is the magnitude of the mean error. The signed value is printed apart.
     - ``tests/test_measure.py`` (early and late feedback), ``loop`` bench.
   * - R2-4
     - A ten-cycle run started in lock shows only part of the static phase error.
     - moderate
     - The loop deck settles whole at every corner, so the ten-cycle form is not used.
     - ``loop`` bench at every corner, which starts about 30 ps from lock and judges lock on the
       last ten phase errors. The transistor loop locks at all four corners within its 24 ns run.
   * - R2-5
     - Pump mismatch grows towards the window's ends, while the loop deck measures at one vctrl.
     - moderate
     - Pump mismatch is measured across the lock window.
     - The ``cp`` block bench prints UP and DN currents from 0.9 to 1.7 V. The static phase error
       at the worst vctrl is not reported yet.
   * - LR-01
     - The control path of the line had poles at tens of MHz (dl_vi 3 uA tail, vnt on ten 48u/1u
       tails, a 1 pF cmim on vpb behind a weak replica amplifier), so the delay followed vctrl over
       more than 30 ns and the loop wound vctrl to the bottom rail.
     - serious
     - dl_vi runs a 50 uA error pair into a 40u/0.5u source with a 3.0k rppd and a 1:1 mirror into
       the tails, which are now 24u/0.5u. The replica is an npn pair with rppd loads and an npn
       follower onto vpb, with no cmim on vpb.
     - ``vcdl_step`` bench at every corner (rows ``control_settle_up`` and
       ``control_settle_down``); ``loop`` bench. The delay now follows within about 2 ns, which the
       loop locks with, but the 1 ns rows are not met yet and stand in ``signoff/pending``.
   * - LR-02
     - The tt loop released its preset with the feedback 1.54 T behind the reference.
     - serious
     - The line in the macro runs as in its bench. The warm-up of the first loop bench enabled the
       detector while the clock was stopped and ended before vpre had settled, so vctrl sat near
       1.6 V at release and then ran away on the slow control path. The warm-up now holds the
       detector off and fails when vbg, vpre or vctrl still move in its last 20 ns.
     - ``loop`` bench prints ``release_delay_ps`` and ``start_error_ps``. The search_pairing row
       is not built yet.
   * - LR-03
     - At ss_cold the feedback taps stopped switching once the preset was released.
     - serious
     - Not done yet. The 100 uA current sink in dl_vi holds a floor only while node x is above
       about 0.1 V, and the swing falls at low current, so the line still stops below vctrl 0.5 to
       1.25 V. A missing feedback edge leaves UP asserted in the detector, which should drive vctrl
       back up, but no run has checked that yet.
     - ``vcdl_step`` edge sweep (row ``line_edges``) from 0 V to the rail, band 0 at 2.2 GHz and
       band 7 at 1.6 GHz, at every corner. Not met yet, and listed in ``signoff/pending``.
   * - LR-04
     - The loop bench took 1535 to 2540 s of CPU a corner.
     - serious
     - ngspice's KLU solver in both runs, a faster bias so that the warm-up takes 300 ns, and a
       real run of 24 ns started 30 ps from lock. The operating point from the warm-up state still
       costs about 70 s, and a warm-up that ngspice stops on a time step too small is run again
       with shorter steps.
     - ``cpu_s`` of the ``loop`` bench at every corner, recorded in the README.
   * - LR-05
     - The loop was never shown locked on stand-ins.
     - moderate
     - The loop is run on stand-ins first and then with transistor blocks swapped in.
     - ``benches/loop.py --standin``, recorded in the loop note under ``doc/failures``.
   * - LR-06
     - A feedback stream with a swallowed edge gave phase errors with no complaint.
     - moderate
     - The loop bench counts reference and feedback edges over the judged window and fails on a
       difference or on an interval away from one period.
     - ``tests/test_measure.py`` (a case with one feedback edge removed).
   * - LR-07
     - Four schematic writers drew the leaf cells.
     - moderate
     - The writers and their test are removed, and the ``.sch`` files are the sources.
     - None needed.
   * - LR-08
     - The pump draws 3.7 mA against 1.3 mA planned.
     - moderate
     - Not done yet: the steering drivers are to be brought back to budget.
     - ``power`` row on the ``loop`` bench.
