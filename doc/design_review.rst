Design review
=============

The plan of murline was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. The table keeps each fault they showed, with its failing case, its
severity, the fix taken into the plan and the test or run that covers it. A second review of the
plan added the cases R2-1 to R2-5, and a review of the first transistor loop, read at its netlists
and waveforms, added LR-01 to LR-08, and a review of the locked loop, read at its netlists,
waveforms and model parameters, added LL-01 to LL-13, and a review of the line's new current law,
read before its design, added LA-1 to LA-9 and LB-1 to LB-9, and a review of the settled loop,
read at its netlists, waveforms and held-out cases, added SL-01 to SL-10, and a review of the
line's revised current law added LC-1 to LC-9. Where the covering test or run is not built
yet, the entry says so, and the matching item stands in ``signoff/pending``.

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
     - Acquisition window 1.05 to 1.55 V for search and lock, lock window 0.9 to 1.7 V for loss of
       lock. cp_window has four comparators.
     - The four thresholds are measured by the ``cp`` block bench and by the ``window`` deck of the
       ``line`` bench at every corner. The cocotb case ``drift_from_acquisition_edge`` locks about
       30 mV inside the acquisition window, drifts to 0.96 V with lock held and then leaves the lock
       window, which sets lol and starts a new search (``logic`` bench, row logic_bench). Rows
       range_low, range_high and band_overlap are judged on the acquisition window that cp_window
       makes.
   * - DR-02
     - The input clock stops while locked. clk_logic stops with it, lock stays asserted and vctrl
       rails, and loss of lock is never set.
     - serious
     - vctrl outside the lock window sets lol and clears lock asynchronously.
     - cocotb case ``clock_stop`` (``logic`` bench): with the input clock stopped vctrl reaches 0 V,
       lock clears and lol sets while clk_logic is stopped, lock returns after the clock does, and
       lol stays set until written 1.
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
     - Successive approximation from band 4 with a 13% linear step and a spread under 1.7, a wrong
       pattern counts as a miss, a linear scan before search_fail, and the model simulates the
       pairing.
     - The model pairs edges with an edge-state detector released on a falling ref edge
       (``tests/test_model.py``: a delay of 0.45 T pumps UP, 0.55 T pumps DN). The ``model`` bench
       prints pairing_margin_pct from the measured preset delay of every band that the search
       visits, and lock_us from the RTL under cocotb closed around the model. The cocotb cases
       ``fast_corner_1g6``, ``slow_corner_2g2`` and ``search_fail`` run the search with scaled
       parameters and with a frequency that no band reaches.
   * - DR-05
     - The guard sampled the serializer's own phase nets, and the added load slowed ph8 by 9.4 ps on
       the wrap pair.
     - serious
     - A separate small guard inverter in every converter, and nine sampler flops beside the
       converters.
     - The ``spacing`` bench runs with the guard inverters, the sampler flops and the serializer
       flops in place. The row phase_spacing_mismatch is not met (see ``signoff/pending``). The
       ``phases`` bench shows the samplers misreading the guard at ss_cold with a 2.2 GHz input,
       which is still open.
   * - DR-06
     - Every npn13G2 instance has a 10% area error whatever its size, which gives 7.5 to 10 ps of
       spacing error with single-instance pairs.
     - serious
     - Every npn in the timing path is at least four repeated instances, with no ``m=``.
     - Built in dl_stage, dl_tap, cml2cmos and pfd_ff. Row phase_spacing_mismatch on the ``spacing``
       bench (10 fixed-seed samples a corner, rising edges) is not met: 63.7 ps at tt and 69.0 ps at
       ff_cold at mean plus 3 sigma against 7 ps in the sign-off run of commit 8599ba6 (schematic),
       with the line alone at 1.1 to 10.4 ps a sample, so the converters dominate. The converters do
       not switch at ss_cold with the line's own phases (``converter_ss_cold`` in
       ``signoff/pending``).
   * - DR-07
     - A loop deck sized by the logic's counters runs 30 to 80 minutes a corner.
     - serious
     - The deck starts near lock with preset codes, a 20 ns slice is timed first, and the two-run
       form is planned.
     - The ``loop`` bench prints its CPU time (``cpu_s``) at every corner, and the README records it
       (844 to 965 s in the sign-off run of commit 5e812b2, over the 900 s planned at three corners;
       listed in ``signoff/pending``). Its parameter decks measure the preset band alone. The deck
       holds band and trim at preset codes and starts about 30 ps from lock. The register writes
       through the logic are not built yet.
   * - DR-08
     - Taps outside the drawn row slowed stage 8 alone by 2.3 ps.
     - moderate
     - All nine taps are dl_tap cells inside vcdl, with matched tap0 and tap8 routes.
     - Built in ``vcdl``. The ``spacing`` bench sets vctrl on tap0 to tap8, as the loop does, so tap
       mismatch is included. The drawn line places the nine taps over their stages, and its
       extraction gives tap0 and tap8 the same wiring (12.03 and 11.83 fF on p and n, layout scripts
       of commit 76e4732). The spacing bench runs the extraction.
   * - DR-09
     - The continuous-time estimate of the bandwidth reads 56 MHz where the discrete loop gives 68
       MHz at ff_cold.
     - moderate
     - Bandwidth from the exact discrete response, with the line's gain taken at a fixed period, and
       a trim table that holds the four corners inside the limits together.
     - The ``model`` bench takes the bandwidth as the -3 dB point of the linearised discrete loop
       built with ``control``, with the pump delay, the per-stage latency and the control pole.
       ``tests/test_model.py`` checks it against cos(wT) = 1 - a^2 / (2 (1 - a)). Rows bandwidth_low
       and bandwidth_high were met on the block decks' gain (36.8 to 56.0 MHz, sign-off run of
       commit 5e812b2), and with the transistor loop's gain they are not met (SL-11).
   * - DR-10
     - A SETTLE of 1 or 2 reads the synchroniser while it still holds the preset's state.
     - moderate
     - SETTLE counts from the first synchronised sample after release and is at least 3.
     - cocotb case ``settle_written_1`` (``logic`` bench): SETTLE reads back 3, and the search tries
       the same bands and finds the same band as with 4.
   * - DR-11
     - Trim code 0 gave no pump current, so the loop opened.
     - moderate
     - I_cp = icp_ref (trim + 1) / 8.
     - The ``cp`` block bench measures the pump at trim 0, and the model scales the pump by (trim +
       1) / 8 (``tests/test_model.py``). cocotb case ``trim_written_0`` holds lock for 300 cycles at
       trim 0 and locks again from a restart.
   * - DR-12
     - At 125 C with 2.625 V and 1.14 V the converter input puts more than 1.32 V on an sg13_lv
       gate.
     - moderate
     - A temperature-flat level shift, and the crossing joins ``make crossings``.
     - ``make crossings`` runs the ``phases`` bench at ff_hot_split (ff, bcs, 125 C, 2.625 V and
       1.14 V). The largest voltage between two terminals of an sg13_lv device of the converters is
       1.185 V there, and 1.307 V at worst over the six crossings (ff_cold_wcs), against 1.32 V. The
       kit's sampler and serializer flops reach 1.45 V at tt and 1.52 V at fast cold corners on a
       floating stacked node, which is reported and not judged (see the crossings report).
   * - DR-13
     - A static supply bench hides 0.28 ps/mV of supply sensitivity at 10 MHz.
     - moderate
     - vpb decoupled to vdd25, a replica loop well above 10 MHz, and a transient ripple bench.
     - Not built yet: stretch row supply_ripple.
   * - DR-14
     - 115 fF of steering nodes at 5 mV of amplifier offset gives 1.4 ps of static phase error.
     - moderate
     - Amplifier offset under 2 mV.
     - The ``cp`` block bench measures the amplifier offset (within 1.3 mV from 0.9 to 1.7 V at tt
       and ss_cold) and the charge per cycle with the amplifier on and in fallback; row
       static_phase_error on the ``loop`` bench. The amplifier's standing sink was raised to 150 uA
       after the loop bench showed the dump node 174 mV from vctrl at the end of the ss_hot run (see
       the note on the dump amplifier's recovery).
   * - DR-15
     - The line's random jitter is 0.19 to 0.22 ps, so the total is about 0.31 ps against 0.3 ps.
     - moderate
     - None within the power row. Recorded as at risk.
     - Not built yet: stretch row random_jitter.
   * - DR-16
     - 12% band steps with 1.35 tuning give 46 to 71% overlap and leave the corner spread unchecked.
     - moderate
     - The band plan is built from the spread and the acquisition window.
     - Rows range_low, range_high and band_overlap on the ``line`` bench, against the thresholds
       that cp_window makes at its corner, after a 15% larger band bank (see the note on the band
       range). The line bench stops at ss_hot, where slow bands lose their edges at 125 C.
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
     - Built in ``phases``. The RTL guard is covered by the cocotb cases ``harmonic_pattern``,
       ``short_pattern``, ``stopped_line_low``, ``stopped_line_high`` and
       ``wrong_pattern_while_locked``. The loop deck with the samplers and the
       RTL guard is not built yet.
   * - DR-19
     - The drawn line's wiring slowed every band, so at tt the loop drew 75.98 mW with the logic.
     - moderate
     - Fixed capacitor cut to 2.0 um; loop, model, line and spacing benches run the extraction.
     - Row ``loop_drawn_line``, goal ``drawn_power_mw``.
   * - DR-20
     - The pfd deck's 25 ps edges gave 10 to 15% more charge per ps than the taps' own, so the
       model settled 27.7% faster than the loop at ff_cold.
     - moderate
     - The pfd deck takes tap0 and tap8 edges from the lock-slope run.
     - Row ``model_agreement_held``.
   * - R2-1
     - A short excursion outside the lock window, or a frequency move during the lock count, leaves
       lock low over a good loop.
     - serious
     - The restart follows a sequencer state, with a timeout on the lock count.
     - cocotb cases ``short_excursion``, ``glitch_between_edges``, ``glitch_at_lock_entry``,
       ``long_excursion`` and ``lock_count_timeout`` (``logic`` bench, row logic_bench). The planted
       fault in ``tests/faults`` (loss of lock after two cycles outside the lock window) is caught
       by ``short_excursion``.
   * - R2-2
     - A band acquired at -40 C leaves the lock window at 125 C because the V-to-I input drop
       drifts.
     - serious
     - dl_vi sets the tail current and its offset with rhigh, whose negative temperature coefficient
       cancels most of the stage's own drift of about 22% from -40 C to 125 C (within about +3% in
       band 0 and -1% in the slow bands at tt).
     - The ``line`` bench runs every band at -40 C and 125 C with the corner's process and supply,
       row lock_across_temperature of the project's own. It is met at tt (+52.2 mV) and missed at
       ff_cold (-218.2 mV), where the stage loads run out of range at 125 C; ss_hot and ss_cold stop
       before the figure is made. The row stands in ``signoff/pending`` after one recorded attempt.
   * - R2-3
     - A signed static phase error lets a large negative error pass its row and improve the spacing
       goal.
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
     - The ``cp`` block bench and the ``model`` bench measure UP and DN currents from 0.9 to 1.7 V
       at every corner. ``make spe_window`` runs the transistor loop at tt 50 mV inside each end of
       the lock window (schematic, cells of commit 5e812b2): -3.86 ps at 0.935 V and -2.75 ps at
       1.658 V, against -3.11 ps at 1.088 V in the sign-off run, results in ``doc/spe_window.md``.
       ``make spe_window_corners`` runs ss_hot, ss_cold and ff_cold (schematic, loop bench of
       commit f4292c2): -3.73 to +3.09 ps, results in ``doc/spe_window_C.md``; the ss_hot high end
       has no figure, listed as ``spe_window_corners``.
   * - LR-01
     - The control path of the line had poles at tens of MHz (dl_vi 3 uA tail, vnt on ten 48u/1u
       tails, a 1 pF cmim on vpb behind a weak replica amplifier), so the delay followed vctrl over
       more than 30 ns and the loop wound vctrl to the bottom rail.
     - serious
     - dl_vi runs a 150 uA error pair of 12u/0.5u devices into a 4u/0.5u mirror, with a 500 fF cmim
       behind an rppd zero, and a 1:1 mirror into the 24u/0.5u tails. The replica is an npn pair
       with rppd loads and an npn follower onto vpb, and its dominant-pole cmim reaches its node
       through an rppd zero, which gives 58 to 98 degrees of phase margin from the floor current to
       1.3 V. The model carries the control pole, measured at every corner by the ``model`` bench.
     - ``vcdl_step`` bench at every corner (rows control_settle_up and control_settle_down). The
       delay settles in 1.02 to 2.61 ns over the corners (1.33 ns at tt) after three recorded
       attempts, with at most 1.3% overshoot. The path from vctrl to vnt through dl_vi sets the
       pace, so the 1 ns rows stand in ``signoff/pending``.
   * - LR-02
     - The tt loop released its preset with the feedback 1.54 T behind the reference.
     - serious
     - The line in the macro runs as in its bench. The warm-up of the first loop bench enabled the
       detector while the clock was stopped and ended before vpre had settled, so vctrl sat near 1.6
       V at release and then ran away on the slow control path. The warm-up now holds the detector
       off and fails when vbg, vpre or vctrl still move in its last 20 ns.
     - ``loop`` bench prints ``release_delay_ps`` (468 to 484 ps at 2 GHz over the corners) and
       ``start_error_ps``. The start voltage now comes from the line measured by the model's decks
       at the corner. The ``model`` bench's search_pairing row gives 14.6 to 26.5% of margin over
       the corners.
   * - LR-03
     - At ss_cold the feedback taps stopped switching once the preset was released.
     - serious
     - A third input of the dl_vi error pair holds node x at no less than vfloor (a 25 uA copy of
       ibias across an rppd, 0.69 to 0.80 V), so the tails keep about 0.35 mA at vctrl = 0 and the
       acquisition window keeps its gain.
     - ``vcdl_step`` edge sweep (row line_edges) from 0 V to the rail, band 0 at 2.2 GHz and band 7
       at 1.6 GHz. Every edge passes at ff_cold. Band 7 at 1.6 GHz still loses edges below 1.0 to
       1.5 V at the other corners once its delay passes about 1.29 periods (40, 72 and 93 edges at
       tt, ss_hot and ss_cold after three recorded attempts), so the row stands in
       ``signoff/pending``.
   * - LR-04
     - The loop bench took 1535 to 2540 s of CPU a corner.
     - serious
     - ngspice's KLU solver in both runs, a faster bias so that the warm-up takes 300 ns, and a real
       run of 24 ns started 30 ps from lock. The operating point from the warm-up state still costs
       about 70 s, and a warm-up that ngspice stops on a time step too small is run again with
       shorter steps.
     - ``cpu_s`` of the ``loop`` bench at every corner, recorded in the README: 844 to 965 s in the
       sign-off run of commit 5e812b2, 990 to 1592 s with the settled start, and 606 to 701 s in
       the sign-off run of commit a41a0e2 after the second round of cuts (LL-08). That is under
       15 minutes at every corner but over the 480 s allotted, so ``loop_cpu`` stands in
       ``signoff/pending``.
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
     - Not done after three recorded driver attempts. The lightest one that holds tt (2.73 mA) moves
       the charge per cycle by about 1 fC at ss_hot, because a smaller DN swing trades ss_cold
       against ss_hot, so the cell is unchanged (see the note on the pump's steering drivers).
       The faster dump amplifier (LL-06) added 0.35 mA, so the pump draws 4.14 mA at tt (cp bench,
       schematic).
     - ``power`` row on the ``loop`` bench, and the ``cp`` block bench.
   * - LL-01
     - The converters decide single-ended behind AC coupling, so each edge follows the centre of its
       input pulse and the line's rise and fall split passes through. Spacing at the converter
       outputs is 63.7 ps at tt and 69.0 ps at ff_cold, and at ss_cold the converters do not switch
       with the line's own 0.2 V phases.
     - serious
     - Not built yet. The converters are to be rebuilt DC-coupled, with one decision on the
       differential signal and gain ahead of it, within a power budget reviewed first.
     - Not built yet. The phases bench driven by a line-shaped edge at every corner and at the
       crossings, and the spacing bench with every sample at every corner, are to cover it. Rows
       phase_spacing_mismatch and converter_ss_cold stand in ``signoff/pending``.
   * - LL-02
     - The converters hang on the raw stage outputs with followers of their own, while the tap
       followers on stages 1 to 7 drive only dummy capacitors.
     - serious
     - Not built yet. Every tap follower is to feed its stage's converter, loaded alike, with the
       current saved paying for the pre-amplifier. Since LL-03's mend the middle taps run 75 uA a
       side and the detector's 300 uA, so all nine converter feeds must first get the detector
       taps' current and load.
     - Not built yet. The loop bench's power at tt, the line bench's fmax and the spacing bench are
       to cover it once the converters are rebuilt.
   * - LL-03
     - Static phase error has the same sign at every corner (-0.7 to -4.7 ps), more than the pump
       explains, and the line alone gives 1.1 to 10.4 ps of spacing a sample.
     - serious
     - The taps' skew put the line's phases at +6.25 ps at ss_hot. A 1 kohm, 46 fF low-pass
       shapes stage0's input, and the detector taps run 300 uA. The line and tap pairs are not yet
       sized for 0.6 ps sigma a pair.
     - Loop bench at four corners, rows static_phase_error and line_phase_error (met, cells of
       commit 38c88f5), ``make spe_top_ss_hot``; the spacing bench's ``line_mismatch_ps`` is to
       cover the sizing.
   * - LL-04
     - dl_vi's rhigh moves the tails with its process spread and temperature slope, so the slow
       bands at ss_hot and ss_cold stop passing edges and at ff_cold and 125 C the loads run out of
       range.
     - serious
     - A first current law (rppd and rhigh in parallel with a PTAT share, wider loads) failed its
       review before design (LA-1 to LB-9 below). The law built removes the offset leg and sets
       the tails through 85% rhigh and 15% rppd, with M5 and M7 at 60 um, after a review of its
       first form (LC-1 to LC-9 below). The slow bands at ss_hot and ss_cold still stop passing
       edges at low vctrl, but they serve no frequency there, and bands 0 to 4 cover 1.6 to
       2.2 GHz (SL-03).
     - ``line`` bench at four corners on the cells of commit 10896bf (schematic): range at least
       1.2883 to 2.3981 GHz, overlap at least 40.7%, lock across temperature at least +71.2 mV
       (rows range_low, range_high, band_overlap and lock_across_temperature, met).
       ``line_edges`` stays listed (vcdl_step).
   * - LL-05
     - The offset leg in dl_vi limits a band's tuning to 1.18 to 1 over the acquisition window.
     - moderate
     - The offset leg is removed, so the tails span 1.47 : 1 over the acquisition window at tt
       against 1.38 : 1, and the trim table is regenerated from parameters measured at all four
       corners (7, 6, 6, 5, 5, 4, 4, 4).
     - vcdl bench at tt: each band tunes 1.21 to 1.26 : 1 against 1.17 to 1.22 : 1. Model bench
       rows bandwidth_low and bandwidth_high (33.0 to 62.2 MHz on the block decks' gain), line bench
       overlap (at least 40.7%), ``vcdl_step`` at four corners (schematic, cells of commit
       10896bf).
   * - LL-06
     - The loop's figures were read on a tail still moving with the line's thermal drift after the
       clock starts.
     - serious
     - The warm-up holds vctrl at the run's start voltage, so the control path and the pump's
       trim gates settle there, and the real run starts every npn thermal node at its switching
       value, extrapolated from the warm-up's clocked tail with the device's rth times cth. It
       runs to 40 ns with 10 ps steps (18 ns more while the error still moves, with the read
       window at least 25 cycles after that handover) and reads its figures over its last ten
       cycles. The tail was not thermal: the pump's dump amplifier lagged vctrl
       by up to 326 mV in acquisition, and cp_amp was rebuilt for a loop bandwidth of 103 to
       290 MHz. The slow drift left at ss_hot came from the trim gates, which reached the pump
       reference through a pmos switch alone, and cp_core now has an nmos beside each (see the
       notes on the dump amplifier's bandwidth and on the pump's trim gates).
     - ``loop`` bench at every corner prints ``spe_change_ps`` and ``tau_transistor_ns``, and the
       project's row loop_settled holds the change under 0.1 ps at every corner (README, from the
       sign-off run named there). The ``cp_recovery`` block bench covers the dump amplifier.
   * - LL-07
     - The model's agreement was one count, which passed at tt while the tails differed and failed
       at ss_hot by 64%.
     - serious
     - ``settle_error_pct`` is the largest of the count, fitted time-constant and sequence errors
       (``model/compare.py``, with tests). Each record's time constant is now the slope of the
       logarithm of its distance from its own final value, which mended the 27 ns that the old
       fit gave the model at ss_hot. The loop bench's warm-up now holds vctrl at the start
       voltage, as the model starts, which took the ss_hot sequence error from 59.7 to 15.7%. Not
       met after three recorded attempts (see the note on the model against the transistor loop):
       the transistor loop approaches lock 1.4 to 2.1 times slower than the model, a shortfall
       between the taps and the pump that no deck places together, and at ss_cold the first pump
       pulse comes one period later than the model's enable delay.
     - ``loop`` bench at every corner (row model_agreement, in ``signoff/pending`` with its
       figures), ``tests/test_compare.py``.
   * - LL-08
     - ``.ci/run`` took 67 minutes and 466 CPU-minutes on an 8-core machine and ended in SIGNOFF FAIL,
       with the model bench out of time at three corners.
     - serious
     - Each bench is profiled in a note and cut, in two recorded rounds: the model bench's line
       operating points are solved once a corner, vcdl_step sweeps each band in one run at 50 steps
       a period, the line bench keeps one ngspice process a vctrl and temperature, the spacing
       search starts from its corner's own vctrl and its full run keeps only the flop devices
       that the switching pins see, and the loop bench warms up for 250 ns under a loose reltol
       and runs at 50 steps a cycle throughout. A third round (the loop's warm-up at its start
       voltage and one run in place of two segments, the model bench's 125 C operating points
       traced) cut nothing. Time-outs are at least three times each bench's longest corner. Not
       met after three recorded attempts: today's benches take about 100 CPU-minutes against 75,
       and the loop bench reached 913 s at ff_cold in a clean-clone CI run with every bench at
       once, over the 15 CPU-minutes a corner.
     - CPU of every bench, printed as ``cpu_s`` and tabled in the README from the sign-off run of
       commit a41a0e2 and the latest runs; ``signoff_cpu``, ``loop_cpu``, ``model_cpu``, ``line_cpu``,
       ``spacing_cpu`` and ``vcdl_step_cpu`` in ``signoff/pending``.
   * - LL-09
     - The loop deck holds the logic's codes from sources, and the README did not say so.
     - moderate
     - The README says that the deck holds band, trim, fallback, preset and pfd_en at fixed codes,
       which nothing in the logic changes during the run. ``loop_rtl`` in ``signoff/pending`` says
       what running the RTL in the deck through d_cosim would take.
     - None beyond the README and ``loop_rtl``.
   * - LL-10
     - div32 is one CML divide-by-2 and four kit flops, where the specification names a CML
       divide-by-4 then CMOS.
     - moderate
     - Not built yet.
     - Not built yet. ``div32_as_named`` stands in ``signoff/pending``, and the div32 bench is to
       cover it.
   * - LL-11
     - The samplers misread the guard at ss_cold with a 2.2 GHz input, and no row sees it.
     - serious
     - Not built yet, with the rebuilt converters.
     - Not built yet. ``guard_2g2_ss_cold`` stands in ``signoff/pending``. The phases bench's
       ``guard_errors`` at 1.6 and 2.2 GHz and every corner is to be a row of the project's
       configuration.
   * - LL-12
     - The crossings were run before dl_vi changed, and the vcdl bench already loses its operating
       point at ss_hot_bcs and ff_hot_low.
     - moderate
     - ``make crossings`` now runs vcdl_step too, and was rerun on the law built. The vcdl bench
       starts every point from a node set at its own vctrl and converges at every crossing.
       The vcdl bench fails at ss_hot_bcs, where the loads run out above 1.3 V (LA-7, not
       built), and band 7 passes no edge at 1.05 V at ss_cold_split.
     - ``make crossings`` on the cells of commit 10896bf (vcdl and vcdl_step; bias and the
       blocks without dl_vi from the same session), recorded in ``doc/crossings.md``; the
       failures stand in the ``crossings`` row of ``signoff/pending``.
   * - LL-13
     - Writing SETTLE below the count already reached while a band is tried made the wait run on
       until its counter wrapped (about 8 us).
     - moderate
     - The wait ends once its count reaches or passes SETTLE. The register map says that a band
       being tried uses the SETTLE in force at each cycle.
     - cocotb case ``settle_lowered_during_trial`` (``logic`` bench, row logic_bench). It fails on
       the RTL before the fix.


Review of the line's current law
--------------------------------

The current law in the architecture note ("The new current law") was read before any circuit was
changed by two reviewers with no part in it, one on the law and its temperature term and one on
the loads, headroom and power that it asks for. Both worked their cases at the worst corner with
single points of the fixed-current deck of ``make line_law``, small decks of dl_vi, cp_core and
the replica's loop, and the kit's resistor corners (schematic, netlists of commit 5c4c234). The
law is not built, and the next design must answer each finding.

.. list-table::
   :header-rows: 1
   :widths: 7 36 9 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LA-1
     - With k_T of 1 mV/K the current rises 2200 to 2510 ppm/K over the window, where band 7 asks
       about 1200 to 1500. tt band 7 at 1.6 GHz reads 790 ps at -40 C and 1.05 V and needs about
       0.86 V at 125 C (-38 mV); ff band 7 needs about 0.857 V (-43 mV). The note's fit gives -85
       mV at tt band 7, not -45 mV at ss.
     - serious
     - A temperature term that depends on the band (about 0.8, 0.35 and 0.25 mV/K for bands 0, 3
       and 7 in the fit), predicted with the line bench's own delay curves at its periods.
     - Line bench ``temp_margin_mv`` at four corners (row lock_across_temperature).
   * - LA-2
     - The law gives the same currents as today's at the slow corners (0.329 against 0.334 mA at
       ss_cold and 1.05 V), so band 5 at ss and -40 C still moves 51.5 ps edge to edge and the line
       bench stops where it stops today.
     - serious
     - Slow bands that pass settled edges past about 1.28 periods at 1.6 GHz, or more current at
       the cold low end.
     - Line bench at ss_hot and ss_cold (rows range_low, range_high, band_overlap).
   * - LA-3
     - A floor of about 0.3 mA passes no edge to tap8 in band 7 at 1.6 GHz (0.310 mA at tt, 0.237
       mA at ss_cold).
     - serious
     - No claim on line_edges from the floor; a floor that does not move with process, combined
       with the temperature term as stated.
     - vcdl_step ``lost_edges`` (row line_edges).
   * - LA-4
     - No PTAT quantity reaches dl_vi: bias_core's PTAT nodes are not ports and bias_dist hands out
       only VBG/R currents. Added as a current at x the term would not scale with G_vi.
     - moderate
     - Name the circuit, the port and its current, and the spread of the term's zero.
     - bias bench and line bench.
   * - LA-5
     - A band tunes 1.18 to 1.20 : 1 over the acquisition window at ss_hot, below the plan's 1.22.
     - moderate
     - State the figure against 1.22, or move it with the temperature term or the windows.
     - Line bench ``overlap_pct`` and the tuning curves.
   * - LA-6
     - G_vi is 21.5% above today's slope at tt, so with today's trims bw_max reaches about 74 MHz
       at tt (indicative, older parameters); the gain K omits the delay exponent n (0.47 to 0.69),
       which changes sign where the loads run out.
     - moderate
     - Measure the parameters at all four corners, then regenerate the trim table; write K with n.
     - Model bench rows bandwidth_low and bandwidth_high.
   * - LA-7
     - At the lock window's top the law gives 1.19 mA with bcs passives at 125 C (ff, ss_hot_bcs,
       ff_hot_low), above the 1.1 mA the loads were sized for, and no crossings rerun is planned.
     - moderate
     - Size the loads for 1.2 mA at ss, 125 C and 2.375 V, or clamp the tail with a process-stable
       limit; rerun the crossings.
     - ``make crossings`` on vcdl, vcdl_step and bias.
   * - LA-8
     - The sweep runs band 7 at 833 ps and band 0 at 500 ps, where the row uses 625 ps and 455 ps;
       at 625 ps band 7 reads 11% shorter than the sweep scaled.
     - minor
     - Fit on the line bench's own periods.
     - ``make line_law`` at the bench's periods, run and recorded (schematic, commit 87a9d3c). The
       prediction on it is still to be made.
   * - LA-9
     - The spread is given in resistance; in current it is -16.7% to +26.7%, and G_vi runs from
       0.757 to 1.501 of tt with temperature.
     - minor
     - Give the spread in current.
     - None needed beyond the note.
   * - LB-1
     - With 44 um loads the replica loses its drop: at tt and 0.5 mA the half-stage drop falls from
       0.307 to 0.279 V and the swing from 0.243 to 0.207 V; at ff and -40 C and 0.27 mA the drop
       is 0.256 V against 0.315. No fixed capacitor keeps bands 0, 3 and 7 at their tt delays at
       once. The replica's loop gain is only about 7.
     - serious
     - A replica amplifier with a loop gain of about 100, holding the drop within 2% for vpb from
       0.3 to 1.6 V; then the loads and the fixed capacitor.
     - ``make line_law`` with the new loads, and the vcdl bench.
   * - LB-2
     - vpb at or above 0.3 V does not mean the drop is held: at ff, 125 C and 0.9 mA vpb is 0.456 V
       and the drop is 21% high.
     - moderate
     - Size the loads on the drop's error, 2% at most.
     - ``make line_law`` drop columns.
   * - LB-3
     - The wider loads double the capacitance on vpb, and the replica loop's phase margin falls
       from 59 to 33 degrees at ss_cold and 0.35 mA (43 to 24 at 0.25 mA), AC on a static line.
     - serious
     - Compensate the replica again for the new loads and budget its follower current.
     - An AC deck at the cold, low-current corners, and vcdl_step.
   * - LB-4
     - The predicted margin, tail span and tuning come from the 24 um sweep: with 44 um loads band
       7 at ss, -40 C and 0.35 mA reads 943 ps against about 1018 ps from the old sweep.
     - moderate
     - Fit again on a sweep with the final loads and replica.
     - ``make line_law`` on the new stage.
   * - LB-5
     - dl_vi's input device leaves saturation at ss_hot with x at 1.79 V (Vds 0.187 V against 0.280
       V), and at ss_hot_bcs x follows vctrl only to 1.64 V, so the tail caps at 1.07 to 1.12 mA,
       exactly where lock across temperature needs vctrl at 125 C.
     - serious
     - Say where the temperature term enters (a current at the vnt mirror keeps x at vctrl); widen
       M5 and M7; check at ss_hot, ss_hot_bcs and ff_hot_low.
     - dl_vi operating points at those corners and crossings.
   * - LB-6
     - The pump reference spans 0.14 to 0.73 mA over the law, while the cp bench runs at 0.3 mA: at
       ss_hot and trim 15 (about 0.55 mA) UP and DN differ by 11.6% at 1.55 V and 18.2% at 1.7 V,
       about 8 to 12 ps of static error. This holds for today's law at ff and 125 C as well.
     - moderate
     - Run the cp bench over the reference's span at each corner and both ends of the lock window;
       scale the reference or widen the master and its cascode.
     - ``make pump_span``, run and recorded (the fault is there at the reference's 0.3 mA at
       ss_hot), with ``pump_reference_span`` in ``signoff/pending``.
   * - LB-7
     - At ss_cold band 7 reaches 1.5 to 1.7 periods at 1.6 GHz over the acquisition window, so no
       floor makes line_edges pass there.
     - moderate
     - Keep line_edges listed with these figures, or raise the stage's bandwidth at low current.
     - vcdl_step ``lost_edges``.
   * - LB-8
     - The power table's rows add to 77.2 mW without a total, with no line for the nine pre-
       amplifiers, the freed converter followers, the PTAT branch or the replica's extra follower
       current; the pump named as donor failed three attempts to give up current.
     - moderate
     - A target table with a total and the pre-amplifiers' estimate; a donor whose cut has been
       shown, for example dl_vi's x leg at a 1 to 4 ratio (about 0.43 mA).
     - Loop bench ``power_mw`` at tt (row power).
   * - LB-9
     - The sizing case is the crossing, not ss_hot (0.72 mA at ss_hot and 1.55 V); G_vi rises about
       +1640 ppm/K with rhigh's second-order term; rhigh 1 um by 1.92 um is about 3.0 kohm at tt.
     - minor
     - Name the crossing as the sizing case and correct the figures.
     - None needed beyond the note.


Review of the line's revised current law
----------------------------------------

The law built in place of the rejected one (architecture note, "The law built") was read in its
first form, with R1 alone at 1 um by 1.57 um and M5 and M7 at 40 um, by one reviewer with no part
in it, on dc sweeps of dl_vi against the old cell at tt, ss and ff from -40 to 125 C and at the
crossings ss_hot_bcs and ff_hot_low, and on the vcdl bench at tt and ss_hot (schematic). The
review failed the first form. The fixes below were built in the same session.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LC-1
     - The vcdl block bench lost its operating point at ss_hot, band 0 and 1.55 V ("Transient op
       failed", npn thermal nodes at NaN), where the old cell solved.
     - serious
     - The operating point exists: from a node set at its own vctrl with a 1 Gohm shunt on every
       node the deck solves at 1.05, 1.3 and 1.55 V (tail 0.679 mA, vpb 0.253 V at 1.55 V). The
       bench now starts every point afresh (``reset``) from a node set at its own vctrl, with
       ``.option rshunt=1e9``, and reports a band that stops passing edges (``lost_b7_v105`` at
       ss_hot) in place of stopping.
     - vcdl bench at tt and ss_hot (cells of commit 10896bf, schematic: every point solves at both, and ss_hot reports
       band 7 at 1.05 V without edges), and at the crossings (``make crossings``).
   * - LC-2
     - The tail's temperature slope rose from about 2100 to 2400 ppm/K, because the offset's
       reference had damped it.
     - serious
     - 15% of the V-to-I conductance is an rppd (R6, 16.5 kohm), and R1 is 1.86 um (2.91 kohm),
       so the tail keeps the old law's slope and its current at ff, 125 C and 1.7 V (1.107 mA
       against 1.109 mA, dc sweep of dl_vi in a deck outside the repository, schematic).
     - Line bench ``temp_margin_mv`` at four corners (row lock_across_temperature): +117.4, +71.2,
       +71.2 and +79.1 mV at tt, ss_hot, ss_cold and ff_cold (cells of commit 10896bf, schematic),
       against +114.7, +100.4, +100.4 and +99.7 mV on the old law.
   * - LC-3
     - The commit changed only the cell, and with the slope about 20% higher the trims gave
       bw_max up to 100 MHz at tt.
     - serious
     - Model bench at four corners, trim table 7, 6, 6, 5, 5, 4, 4, 4 and the codes table
       regenerated. The trim table now takes the highest trim that keeps the bandwidth 10%
       inside its limits, because at ff_cold band 4 trim 4 the static phase error was -5.30 ps
       against -3.40 ps at trim 6 (loop bench, schematic, first form).
     - Model bench rows bandwidth_low, bandwidth_high and loop_codes (33.0 to 62.2 MHz on the block
       decks' gain, codes equal at every corner); loop bench at four corners: static phase error 1.98, 0.76, 3.35 and 4.19 ps at
       tt, ss_hot, ss_cold and ff_cold (schematic, cells of commit 10896bf).
   * - LC-4
     - The low end and the floor lose current, most at cold (ss, -40 C, 1.05 V: -8%), and band 7
       at tt reads 805 ps at 1.05 V, near where slow bands stop passing edges.
     - moderate
     - R6 gives back part of it at cold. The floor is about 0.3 mA at tt with vctrl at 0 V
       (0.30 mA at the vnt diode on the first form). Band 7 at tt settles at every point in the
       line bench.
     - vcdl_step ``lost_edges`` (row line_edges, listed): 40, 75, 88 and 1 edges lost at
       tt, ss_hot, ss_cold and ff_cold (32, 40, 88 and none on the old law). Line bench at tt.
   * - LC-5
     - With more current through R1 at the window's top, g fell and M14 left saturation at
       ss_hot, 125 C and 1.7 V; at ss_hot_bcs x fell 104 mV short of vctrl at 1.7 V.
     - moderate
     - M5 and M7 are 60 um. x follows vctrl within 9 mV up to 1.7 V at ss_hot, ss_hot_bcs,
       ff_hot_low and ff at 125 C, and M14 keeps 0.163 V past saturation at ss_hot.
     - dc sweeps of dl_vi at those corners (a deck outside the repository, schematic, cells
       of commit 10896bf); ``make crossings``.
   * - LC-6
     - The highest tail, about 1.25 mA at ff and 125 C at the lock window's top, is past what
       the loads hold. On the first form the line bench at ff_cold stopped because the delay no
       longer fell as vctrl rose at 125 C.
     - moderate
     - R6 (LC-2) brings the tail there back to the old law's.
     - Line bench at ff_cold: every figure on the final cells (fmin 1.5199 GHz,
       fmax 2.9365 GHz, lock across temperature +79.1 mV).
   * - LC-7
     - The tail at 1.3 V was 0.566 mA at tt, not the 0.575 mA stated.
     - minor
     - The architecture note gives the measured tails.
     - vcdl bench at tt.
   * - LC-8
     - The pump reference spans wider (0.613 against 0.584 mA at ff, 125 C and 1.7 V).
     - minor
     - Not done. ``pump_reference_span`` stays listed, and ``make pump_span`` was not rerun.
     - ``make pump_span``.
   * - LC-9
     - At 1.05 V etail sits at 0.14 to 0.20 V, so M2 carries only 91 to 111 uA of its 150 uA, which
       lowers the amplifier's gm. The old cell does the same.
     - minor
     - Not done. The control path's settling rows are listed after three attempts.
     - vcdl_step (rows control_settle_up and control_settle_down, listed).

Review of the settled loop
--------------------------

The settled loop was read at its netlists, waveforms and held-out cases, and its findings were
repaired at the bench, the logic and the measurements, with no circuit changed. The loop figures
named below come from the loop bench on the schematic of commit 1b0c7fa, with the comparison
rebuilt by ``model/compare.py`` at commit d2531e5.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SL-01
     - The loop bench held codes that the logic never sets. At ss_hot it ran band 0 and locked at
       0.975 V, at ss_cold band 2 at 1.654 V, both outside the acquisition window, where the lock
       flag stays low; tt ran trim 7 where the trim table gives 8.
     - serious
     - The loop bench runs ``benches/loop_codes.txt``, the band and trim that the RTL's search
       reaches at 2 GHz under cocotb, and fails when the window comparators end with vctrl outside
       the acquisition window.
     - Row ``loop_codes`` (model bench ``codes_differ``, 0 at every corner on the committed
       parameters). Loop bench at four corners: locked at 1.078, 1.272, 1.296 and 1.400 V, inside
       the window, static phase error 0.75, 4.14, 1.73 and 3.67 ps.
   * - SL-02
     - At ss_cold and ss_hot the phase outputs swing 0.39 to 0.82 V and 0.16 to 1.03 V of 1.14 V
       while the bench reported a ripple jitter on them.
     - serious
     - The loop bench reads swing and jitter on all 16 output lines. ``phase_swing_short`` counts
       the outputs that fail 10% and 90% of vddl, and the jitter figure is not given while any
       does. The converters' repair is LL-01.
     - Row ``phase_swing``: 0 at tt and ff_cold, 8 at ss_hot and ss_cold, listed in
       ``signoff/pending`` with ``ripple_jitter`` until the converters are rebuilt.
   * - SL-03
     - The line bench stopped on bands that serve no frequency, so range, overlap and lock across
       temperature had no figure at ss_hot and ss_cold, and the ff_cold margin came from bands that
       serve no frequency.
     - serious
     - A band is skipped only when both temperature ends show all its delays over the acquisition
       window more than 10% outside 455 to 625 ps. The figures judge every delay from 455 to
       625 ps that a band reaches in the window, and a curve that stops fails the bench.
     - ``line`` bench at four corners (commit f025423, schematic): every figure at every corner, range at least 1.3233 to 2.3841 GHz, overlap at least 27.5%, lock across temperature at least +99.7 mV. Bands 5 to 7 skipped at ss_hot and ss_cold, 0 at tt, 0 to 2 at ff_cold.
   * - SL-04
     - The guard read a static pattern as a line too short, so the search moved to slower bands,
       away from a line that had stopped.
     - serious
     - ``murline_guard`` gives ``pattern_static`` for a ring with no 0-to-1 step, and the search
       reads it as too slow.
     - cocotb cases ``stopped_line_low`` and ``stopped_line_high`` (``logic`` bench). Both fail on
       the RTL before the fix (bands tried 4 then 6) and pass after it (4 then 2, lock in band 2).
   * - SL-05
     - The dump amplifier lags vctrl in acquisition by 41 to 74 mV, which cancels 19 to 29% of
       each cycle's net pump charge, and the model's pump gain comes from a deck with vctrl held by
       an ideal source. At ss_hot the dump node ends 14.2 mV below vctrl.
     - serious
     - The pump gain is not measured on a free capacitor in the model bench. The pfd deck at
       ss_hot, trim 9, gave 0.73 mV/ps with vctrl on its own capacitance and 0.70 with it held
       (deck outside the repository), so the held source does not hide the loop's 0.53. The
       trims carry the transistor loop's gain instead (SL-11); the static phase error part goes
       with the matched line (LL-03).
     - Loop bench ``settle_error_pct`` and ``loop_gain_table``; ``model_agreement`` in
       ``signoff/pending``.
   * - SL-06
     - The fallback mode had never run in the loop.
     - serious
     - The loop bench takes the fallback bit (``--fallback 1``).
     - ``make spe_modes``: the loop at tt at both ends of the acquisition window in both pump
       modes, recorded in ``doc/spe_modes.md`` (loop bench of commit db13892, schematic: -0.74 and -1.32 ps
       with the amplifier on, -1.90 and -0.02 ps in fallback, low and high end). The datasheet's runs at every corner
       are not built yet (``datasheet`` in ``signoff/pending``).
   * - SL-07
     - Power is 73.5 mW at tt at the band's cheapest point and about 77 to 80 mW over band 4,
       before the converters' pre-amplifiers.
     - moderate
     - Not built. The donor goes with the converters.
     - Loop bench ``power_mw`` at the search's codes (73.54 mW at tt); the datasheet's power sweep
       is not built yet.
   * - SL-08
     - Edge counts were checked only over the last eleven feedback edges, so an edge swallowed
       early passed.
     - moderate
     - Every reference and feedback edge is checked from the release to the end of the run.
     - ``tests/test_loop_record.py``: a feedback edge swallowed, a feedback edge doubled and a
       reference edge swallowed three cycles after the release each fail.
   * - SL-09
     - Each record's final value was the mean of its last ten cycles, so a record still approaching
       it read faster, and pairs 20% apart read 19.1%.
     - moderate
     - The final value comes from a three-parameter fit of the approach.
     - ``tests/test_compare.py``: records cut off after three time constants, 20% apart, in both
       orders and with a dead time and ripple, read 19.86 to 20.09%.
   * - SL-10
     - ``model/compare.py`` imported the loop bench, and the two imported each other.
     - moderate
     - The record readers and figures moved to ``benches/loop_record.py``, which imports no bench
       script.
     - Two module-tree tests in ``tests/test_compare.py`` (no import cycle, and ``model/`` reaches
       no bench script).
   * - SL-11
     - Trims came from block decks whose gain per cycle was 1.6 times the transistor loop's at
       ss_hot, which ran 24.1 MHz.
     - serious
     - Trims from a loop gain table read off the loop bench.
     - Rows ``loop_bandwidth`` and ``loop_gain_table`` at four corners.
