Design review of the lane plan
==============================

The plan was read against the requirements by reviewers who had no part in it. They worked concrete
cases through it in written calculations and small numpy models, and reported only faults that they
could show. Every fix below is in the plan, and no limit was eased. The fifth column names the test
or run that covers each finding, with figures from the ``.ci/run`` of commit c06bda1 on a clean clone
(the TIA as its extracted layout, the other blocks as schematic netlists at transistor level, the
fitted model and the logic in Verilator). The last column gives the status: fixed, with the run that
shows it, or open, with its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - TIA output at 0.9 V common mode with A0 = 2.5. At ss a follower with its source at 0.9 V passes
       only 0.2 mA at 0.8 V of VGS for 40 um, so the high side clips, the termination opens and the
       CTLE1 tails are crushed.
     - breaks function, return loss at ss
     - A0 of 1.5 to 2, the follower in its own p-well with body tied to source and biased for the
       long-run current, the TIA common mode near 0.5 to 0.6 V, VTT 0.2 V above the typical input
       common mode, CTLE1 fed from the first-stage drains.
     - Headroom table of the ``blocks`` bench (vds - vdsat of every TIA and CTLE1 device during a
       31-bit run through the channel, aggressors on) at every corner, and row ``return_loss`` at ss.
       Every device that must stay saturated keeps a positive margin at every corner since the CTLE
       common-mode loop was reworked (worst 13.5 mV, ``xtia.xm7p`` at ss). Switches are listed apart.
     - Fixed. Row ``return_loss`` holds 12.2 dB at ss in the ``.ci/run`` of 21b3cce.
   * - R2
     - The pad sees the open-loop A(s). Open-loop poles at 1.3 GHz leave A(1 GHz) 3.5 dB down and
       8.9 dB of return loss.
     - breaks return_loss, peaking_high
     - TIA targets set on A(s): natural frequency of at least 2.5 GHz at ss, A(1 GHz) within 1 dB of
       A0, Zin within 50 +- 15 ohm to 1 GHz.
     - TIA AC with the pad and a CTLE1 load in the ``blocks`` bench (V(out)/V(pad), S11, Zin, and a
       rational fit of the open-loop poles and zero), row ``return_loss``, on the extracted TIA. The
       fitted natural frequency at ss is 2.8 GHz with Rc1 at 390 ohm, and A(1 GHz) stays within
       1 dB of A0 (0.81 dB down at ss). Zin at 1 GHz is 71 ohm at ss, outside the 50 +- 15 ohm
       target, while the return loss holds 12.2 dB there.
     - Open. Row ``return_loss`` is met (12.2 dB at ss in the ``.ci/run`` of 21b3cce), but Zin at 1 GHz
       is 71 ohm at ss against the plan's 50 +- 15 ohm. Pending as ``tia_zin``.
   * - R3
     - Ring bands of 350 to 720 MHz at typical reach only 504 MHz at ss and start at 455 MHz at ff.
     - breaks ring_high at ss, ring_low at ff
     - Bands span 330 to 830 MHz at typical, geometric at about 6.3 % a band, fine DAC referenced to
       the band current.
     - Rows ``ring_high``, ``ring_low`` and ``ring_overlap`` of the ``blocks`` bench at every corner.
     - Fixed. Band 0 at fine 0 runs at 296.7, 295.0 and 310.5 MHz and band 15 at fine 255 at 798.8,
       764.0 and 872.7 MHz (tt, ss, ff), with at least 10.4 MHz of overlap, in the ``.ci/run`` of
       21b3cce.
   * - R4
     - A 0.1 UI acquisition step with a 1500 ppm fine-set exit overshoots by about 0.6 UI, and the loop
       slips into false lock.
     - breaks lock_time
     - At most 4 word clocks of latency, secant fine steps, exit on a 1024-cycle count within +-1,
       0.04 UI acquisition step.
     - Logic bench cases ``lock_p300`` and ``lock_m300`` (entering the fine set at its worst residual)
       and ``overshoot_p700`` and ``overshoot_m700`` (no cycle slip after the gear change), and row
       ``lock_time`` at every corner. A copy with the plan's first fine set and step failed
       ``overshoot_p700`` with one slip.
     - Fixed. The four cases passed and ``lock_time`` was 38.2, 36.1 and 35.8 us in the ``.ci/run`` of
       21b3cce.
   * - R5
     - A band search at the middle fine code keeps the lower band just below the next band's middle,
       and the fine code clips at 255.
     - breaks lock_time near a band edge
     - Keep whichever bracketing band has its middle-code count nearer the target.
     - Logic bench case ``band_edge`` (target 0.5 % below a band's middle code, fine code at lock at
       least 16 codes from either rail). A copy that always kept the lower band failed it at fine 255.
     - Fixed. Case ``band_edge`` passed in the ``.ci/run`` of 21b3cce.
   * - R6
     - Offset calibration runs while the host sends, and a 40 to 50 ohm output short passes about
       15 mV of data, which decides the 32-sample vote.
     - breaks offset_trimmed in the lane
     - Mute at CTLE1 as well, steering its pair current to a dummy pair, with a small short at CTLE2.
     - The ``blocks`` and ``lane`` benches print the slicer-input residual with mute on, transmitter and
       both aggressors running, without device bypass, and the model takes it as its mute residual, so
       ``offset_cal`` runs on the model with it in every training run.
     - Fixed. Row ``offset_trimmed`` was met at every corner (worst 2.6, 2.4 and 3.1 mV) in the
       ``.ci/run`` of 21b3cce, with the residual in every training run.
   * - R7
     - Two CTLE stages at 2 dB each at code 0 use the whole 4 dB, and the TIA's zero adds 0.2 to 0.8 dB.
     - breaks peaking_low
     - At most 1.5 dB a stage at code 0 and 0.5 dB from the TIA, 8 dB a stage kept at code 7.
     - Row ``peaking_low`` at every corner, with the TIA's share printed by the ``blocks`` bench.
     - Fixed. Row ``peaking_low`` was 1.24, 1.80 and 0.74 dB in the ``.ci/run`` of 21b3cce.
   * - R8
     - One switched-load node cannot reach 0.3 UI late at ss, and the binary major carry sits at the
       middle code.
     - breaks delay_late, delay_step at ss
     - Loads split over two nodes with restoring inverters, no node above 300 ps at ss, upper bits
       thermometer-coded.
     - Rows ``delay_early``, ``delay_late`` and ``delay_step`` at every corner, with the loaded-node
       swing printed by the ``blocks`` bench. The seven-bit cell spreads equal MIM units over eight
       loaded nodes so that every code step adds one unit, which keeps every carry at one step without
       a thermometer decoder. Its slowest node takes 278 ps at ss.
     - Fixed. ``delay_late`` was 0.77, 1.12 and 0.50 UI and ``delay_step`` at most 0.020 UI in the
       ``.ci/run`` of 21b3cce.
   * - R9
     - The planted TIA fault of RF halved gives about 14 dB of return loss and passes.
     - the fault would not be caught
     - Plant RF doubled instead (the 100 ohm differential value used on each side).
     - Fault ``tia_rf_doubled`` (RF doubled in the layout script and the schematic alike, so LVS
       still matches). Since commit 118ca23 it runs in ``signoff/tia.toml``, where row
       ``tia_return_loss`` on the extracted TIA alone fails at tt (9.4 dB) and ss (6.7 dB) in the
       release run of 118ca23.
     - Fixed. The fault was caught in the ``.ci/run`` of 21b3cce.
   * - R10
     - The eye estimate assumed 20 % residual ISI and 35 mVpp of crosstalk an aggressor, where a
       pulse-response model gives 32 to 40 % and 40 to 58 mVpp.
     - costs margin on eye_height and eye_width
     - Slicer-input swing of about 400 mVppd, a peak-distortion budget at ss, CTLE code chosen on the
       smaller of the two margins.
     - Rows ``eye_height`` and ``eye_width`` on transistors at every corner, at the CTLE code that the
       model chooses on the smaller of the two margins. ``model/budget.py`` prints the peak-distortion
       eye of the fitted pulses beside them (106, 147 and 126 mVppd at tt, ss and ff).
     - Fixed. The eye was 193, 237 and 218 mVppd and 0.91, 0.90 and 0.92 UI in the ``.ci/run`` of
       21b3cce.


Second round: the logic and model stage against the first lane
---------------------------------------------------------------

The plan's logic, model and scan were read again against the first transistor lane, with written
calculations and a small numpy model of the fine set. The first lane's waveforms were also read with a
separate script. Every fix is in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R11
     - Two secant steps on 256-cycle counts and a confirming 1024-cycle count within +-1 miss that
       window in 30 to 35 % of starts, and the retry takes lock past 60 us.
     - breaks lock_time
     - The last fine step is computed from one 1024-cycle count, and the CDR takes over with no
       confirming count.
     - Logic bench cases ``lock_p300`` and ``lock_m300`` (fine-set residual printed, -376 to +224 ppm on
       the typical set), and row ``lock_time`` at every corner over four reference phases at +300 and
       -300 ppm.
     - Fixed. ``lock_time`` was met over eight runs a corner in the ``.ci/run`` of 21b3cce.
   * - R12
     - The data and edge demux dividers have no common reset, so in about half of power-ups each edge
       bit is compared with data 4 UI away and the loop wanders to its time-out.
     - breaks lock in silicon
     - One divider for both demuxes, with a reset driven from the logic, and no ``.ic`` on any divider.
     - The ``demux`` bench runs the lane's pair from both starting states of the divider and prints
       ``demux_edge_alignment_errors`` (0 at every corner). Logic bench case ``edge_late`` (edge word
       four bits late) ends in error code 7. The lane decks release the reset from a source and pin no
       divider.
     - Fixed. ``demux_edge_alignment_errors`` was 0 at every corner and ``edge_late`` passed in the
       ``.ci/run`` of 21b3cce.
   * - R13
     - The ring bench measured fine codes 0 and 255 only, so the model's fine DAC was a straight line and
       the planted fault of a halved MSB went unseen.
     - the planted fault would not be caught
     - The ring bench measures every fine bit's weight in the bands that hold 450 to 550 MHz, the model
       builds its DAC from them, and ``freq_acq`` stops with an error code when a count moves against
       its step.
     - Fault ``ring_fine_msb_halved``, whose run of ``lock_time`` finds no lock within 100 us at tt and
       ff (error code 4), and logic bench case ``fine_fold`` (error code 4).
     - Open. In the ``.ci/run`` of 21b3cce the faulty ring locked at every corner, because the band
       search now climbs from band 4 and the logic never sees the fold, so ``lock_time`` no longer
       catches the fault. It is now aimed at ``ring_bench_overlap``, the band overlap of the ``ring``
       bench, which the halved MSB fails at ss (-0.59 MHz) and ff (-0.07 MHz) in ``signoff sim`` of that
       bench on a patched copy of 15dbb72. Pending as ``fine_fold_blind``. The patch now halves the MSB of the steered fine
       DAC, and ``ring_bench_fine_step`` caught it in the ``.ci/run`` of 8c60182.
   * - R14
     - The trim reached +-131 to +-141 mV and the delay 0.32 to 0.81 UI against an eye of up to
       322 mVppd and 0.91 UI, and the slicer's hysteresis of up to 8 mV shortened a voltage scan.
     - breaks scan_height and scan_width
     - An eighth trim bit (about +-215 mV in steps of 3 mV or less), a seventh delay bit (half the widest
       eye), and no hysteresis in the slicer.
     - The ``blocks`` bench prints the trim reach (+229 / -231 mV at tt, steps of 2.4 mV or less) and the
       delay reach (0.55 / 0.50 UI at ff), and the ``offset`` deck prints ``hysteresis_mv`` (0.125 mV, its
       bisection step, at every corner). The ``lane`` bench runs the scan on the model at every corner
       and holds it to the transistor eye (rows ``scan_height`` and ``scan_width``, stretch): 23.5 and 8.7 steps at
       tt, 23.4 and 6.9 at ss and 27.9 and 12.5 at ff in the release run of 118ca23, all missed and
       open in ``signoff/pending``.
     - Open. The reach is built, but both scan rows are missed (18.5 and 8.0 steps at tt in the
       ``.ci/run`` of 77d94d9). Pending as ``scan_height`` and ``scan_width``.
   * - R15
     - The lane bench placed the transmitter on a ring phase that its second pass no longer had (edge
       clocks 0.24 UI early at tt), and device bypass moved the ring by 1.5 to 2.5 %.
     - the lane was not held as locked
     - No device bypass in a deck that times a clock, the ring bench under the lane's own clock load,
       and a transmitter that follows edge clock 0 in the compared pass itself, after an early pass
       that measures the front end's latency and the clock's skew.
     - ``lock_phase_error_ui``, ``transmitter_follow_error_ps`` and ``ring_table_error_ppm`` in every
       ``lane`` run.
     - Open. The bench holds the lane within 0.05 UI of lock on the ring's own edges
       (``lock_phase_error_ui`` -0.022, -0.025 and -0.014 UI, every boundary within 3.2 ps of its
       place on the ring, in the ``.ci/run`` of 77d94d9), but the model's ring table misses the lane's
       ring by -234, -276 and +34 ppm. In the ``.ci/run`` of 0e49d7c it misses by 410, 398 and 339 ppm,
       and scratch runs of the compared pass at tt gave 37 ppm with a 3 ps maximum step against 410 ppm
       with the deck's 10 ps, so most of the miss is the lane deck's integration error at the ring's
       edges. Pending as ``ring_table_error``.

Cases from a second reading of the plan
---------------------------------------

These cases were found by reading the plan and the specification. Each was then run in the shortest
simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - C1
     - Two unreset ring/2 dividers can start opposite, so the edge word sits 4 UI from the data word.
     - breaks lock in half of power-ups
     - As R12: one divider with a reset for both demuxes.
     - As R12.
     - Fixed, as R12.
   * - C2
     - After band selection only part of the fine range is left on one side, and the ring drifts with
       temperature while locked. At tt, band 8, a fixed code moves 15.5 % from -40 to 125 C and 2.7 %
       for 5 % of supply, against 1.8 % and 7.6 % of fine range left either side of the lock point.
     - breaks reception over temperature
     - A res_high_po under the ring's reference diode gives the band current a falling temperature
       coefficient. At tt and 1.8 V a fixed code now moves by at most 1.7 % (band 8) to 3.3 % (band 7,
       fine 231) from -40 to 125 C, and every lock keeps its band with at least 0.66 % to spare. The
       supply coefficient remains (+3.1 % and -3.4 % for +-5 %).
     - Ring table rebuilt at tt at -40, 27, 65 and 125 C, and the ring rows at tt, ss and ff (recorded in
       the note "Ring fine range against temperature"), then the drift grid of F5.
     - Fixed with F5: the ring on its regulated rail keeps at least 3.32 / 4.08 / 4.04 % of fine range
       over the grid (project row ``fine_range_drift``, ``.ci/run`` of 622d80f).
   * - C3
     - With locked tied to the PRBS checker, a host that sends payload after training drops locked,
       and a reset under payload times out in PRBS sync.
     - users who gate words with locked get no data
     - PRBS only ends training or serves the test mode. In data mode locked follows the CDR's own
       state (transitions present, votes balanced).
     - Logic bench case ``payload_lock`` (no drop in data mode) and ``data_gap`` (drop and relock).
     - Fixed. Both cases passed in the ``.ci/run`` of 21b3cce.
   * - C4
     - A second 1024-cycle count, needed when the last 256-cycle count lands near a count boundary,
       takes lock past 60 us.
     - breaks lock_time
     - As R11: no confirming count. The lock-time runs sweep the reference phase.
     - Row ``lock_time``: eight runs a corner (+300 and -300 ppm, four reference phases each).
     - Fixed. Eight runs a corner met ``lock_time`` in the ``.ci/run`` of 21b3cce.
   * - C5
     - The margin scan moves the data slicers whose bits the CDR uses, so the loop drifts during a scan.
     - the scan measures at a wrong phase
     - One delay serves all four data clocks, so the four data trims move together and the CDR keeps
       running (a held fine code drifts off the eye within microseconds). The CDR's integrator skips
       every word in which the scan found an error, each point with errors is followed by a return to
       the trained point and a reload of the scan's own PRBS reference, and the lock windows are
       ignored while the scan is busy.
     - Logic bench cases ``scan_eye``, ``scan_hysteresis``, ``scan_point``, ``scan_prbs31`` and
       ``scan_reset`` (all passed in the ``.ci/run`` of 21b3cce), and the scan in every ``lane`` run.
     - Fixed by F12. The scan now moves the monitor slicer alone, and the CDR, its integrator and the
       lock windows no longer take anything from it. Its width against the transistor eye is pending
       as ``scan_width``.


Third round: the built lane in the field
----------------------------------------

The built lane was read by three reviewers, one for the circuits, one for the logic and model and one
for the channel and the link model. They ran short decks of their own at tt, the logic bench, single
training and jitter-tolerance runs with changed inputs, and an AC and transient check of the channel.
A fourth reviewer read the plan of the second stage against the built lane.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - F1
     - A host restart starts a frequency count while the sequencer's own request lands inside the same
       window, so one count spans two windows and training ends at the wrong band or in FAILED.
     - breaks recovery
     - Every request clears the counter and gets one tagged answer, and a second request restarts the
       window.
     - Logic bench cases ``restart_band``, ``restart_fine``, ``restart_high`` and ``restart_low``, each
       against the band and fine code of a clean start.
     - Fixed. The four cases passed in the ``.ci/run`` of 21b3cce. Case ``restart_window_end``, which
       times 17 restarts into the last reference cycles of a count and checks every count the search
       takes against its own codes, passed in the ``.ci/run`` of 996cd28, and failed on a scratch copy
       with the tag check removed.
   * - F2
     - The lane spends 20.8 pJ/bit at tt, and the delay cells draw 0.6 mA each where 0.25 mA was
       budgeted.
     - budget
     - Lighter delays or interpolators, CTLE stages at half width and current, followers sized from the
       headroom run, ring stages halved.
     - Row ``energy`` at tt, project row ``energy_target``, and the eye rows at every corner.
     - Open. The CTLE stages at half current and the delay lines at 0.35 mA took the lane from 21.1 to
       16.3 pJ/bit at tt in the ``.ci/run`` of ad34f2a, with every eye at least 158 mVppd where the
       data clocks sample and 0.905 UI wide. The followers could not be cut (F9). Pending as
       ``energy_target``.
   * - F3
     - The TIA's common-mode loop has about four times the differential loop gain, and nothing measures
       its common mode or an open pad.
     - margin
     - Measure the common mode and the open pad in ``blocks`` and keep the common mode as damped
       through the energy cuts.
     - ``blocks`` prints ``open_pad_ring_db``, the ring-down times in each mode, the common-mode input
       impedance and the least common-mode rejection at every corner, and project rows hold the open
       pad and the impedance's peak.
     - Fixed. In the ``.ci/run`` of ad34f2a the open pad rang down to -20 dB in 0.47 to 0.56 ns
       (differential) and 0.56 to 0.86 ns (common mode), as before the CTLE cut, and the common-mode
       peak is 300 / 334 / 241 ohm against 350. The common-mode rejection falls to 0.2 to 0.9 dB near
       120 MHz, which stands in pending as ``frontend_cm_band``.
   * - F4
     - With no signal the trimmed slicers toggle on noise, the lock window fails, and the lane waits in
       FAILED until the host writes.
     - breaks recovery after an unplug
     - A LOS state that retrains on a timer, and an amplitude signal detect from a monitor slicer.
     - Logic bench case ``signal_loss`` (noise at calibrated trims for 100 us, then PRBS again).
     - Fixed. The signal detect on the monitor slicer tells a lost signal (error code 12) from a lost
       lock, LOS waits for a signal before it retrains, and FAILED retrains once a signal appears
       after the failure. Cases ``signal_loss`` (noise at calibrated trims, then the signal again,
       locked with no host write), ``powerup_no_signal``, ``scan_signal_loss`` and
       ``scan_detect_fail`` passed in the ``.ci/run`` of 811e29f. Every loss case then
       recovered on the relock, so cases ``loss_ring_step`` and ``loss_ring_slow`` move the ring
       beyond the CDR's pull during the silence. The first showed a relock that reached LOCKED with
       every word wrong, and a frequency check before every lock that skips the PRBS step, run back
       to back in LOCKED too, now catches it (note "False lock on a relock after the ring has
       moved"). Both cases and ``locked_ring_step`` passed in the ``.ci/run`` of 996cd28.
   * - F5
     - 5 % of supply or a regulator built on res_high_po moves the ring by more than the fine range
       that a lock leaves.
     - breaks tracking over temperature
     - A regulated clock supply from a reference on a ratio.
     - ``fine_margin_drift_pct`` at every corner, regulated level over supply, temperature and load.
     - Fixed. The ring runs on a 1.6 V rail from ``vreg`` (a bandgap on the kit's PNP, an error
       amplifier as the slow loop and a flipped-voltage-follower drive of the PMOS pass device), and
       its reference is sunk from that rail. The level holds within 0.20 / 0.20 / 0.21 %, the
       regulator rejects vdd by at least 34.3 / 32.8 / 34.0 dB to 10 MHz and draws 0.21 / 0.23 /
       0.20 mA, its rail is within 0.2 % of its level 2 us after supply ramps of 100 ns, 50 us and
       1 ms at -40, 27 and 125 C, and a lane locked anywhere on vdd 1.71 to 1.89 V and -40 to 125 C
       keeps 3.31 / 4.07 / 4.04 % of fine range at tt / ss / ff (project rows ``fine_range_drift``,
       ``vreg_level_drift``, ``vreg_psrr``, ``vreg_current``, ``vreg_ramp_start``, ``.ci/run`` of
       8c60182). The compensation was retuned on the
       rail and the fine range widened to 13 % (notes "Ring fine range against supply and
       temperature drift" and "Ring supply regulator").
   * - F6
     - A band change while locked steps the ring 1.5 to 2.7 UI within three words, and the words relock
       shifted.
     - breaks data integrity
     - No band change while locked. A fine code near a rail while locked raises its own status bit and
       error code and retrains, and the word alignment is checked before ``locked`` returns.
     - Logic bench case ``fine_drift`` (a ring drift on the model that walks the fine code to its rail).
     - Fixed. ``fine_drift`` passed in the ``.ci/run`` of 21b3cce.
   * - F7
     - The ring starts only because the benches hold one phase with ``.ic``, and no power-up without it
       had been simulated.
     - start-up risk in silicon, fragile benches
     - A start input, held by the logic's reset, that forces stage 0 into a full differential state.
     - ``ring_start_ns`` from the power-up bench of ``blocks`` (supply ramped from 0 in 100 ns, no
       ``.ic``) at every corner, and the lane decks starting from their own operating point.
     - Fixed. ``ring_start_ns`` was 2.56, 2.59 and 2.42 ns at tt, ss and ff in the ``.ci/run`` of 21b3cce, and no deck holds a ring node
       with ``.ic``. The start switches loaded p0 and p4 alone and raised the worst phase error
       between the clock-buffer outputs to 1.7 to 2.5°, so every phase now carries the same pair of
       devices, held off on the other phases. In the ``.ci/run`` of 996cd28, ``ring_start_ns`` was
       2.74, 2.79 and 2.57 ns and ``ring_phase_error_deg`` 0.81, 1.14 and 0.75° at tt, ss and ff, read four periods after
       the release, where the start's own transient still shows. In the ``.ci/run`` of 8c60182, with the steered
       fine DAC, ``ring_start_ns`` was 2.95, 2.81 and 3.14 ns and ``ring_phase_error_deg`` 1.14, 1.59 and
       0.90°, and the regulator that feeds the ring comes up after supply ramps of 100 ns, 50 us and
       1 ms at -40, 27 and 125 C (project row ``vreg_ramp_start``).
   * - F8
     - The band search can take ``clk250`` far above the 250 MHz that the flow timed.
     - breaks training at ss
     - The search climbs from band 4, below the target at every corner, and stops at the first band
       above it, and the flow times ``clk250`` at the ceiling that this leaves.
     - ``training_clk250_max_mhz`` of ``blocks`` at every corner, the logic bench's search cases on the
       ring tables of each corner, and the flow's setup slack at the timed frequency.
     - Fixed. ``training_clk250_max_mhz`` was 253.9, 251.8 and 255.8 MHz at tt, ss and ff in the ``.ci/run`` of 21b3cce, below the 270.3
       MHz that the flow times, and the flow met setup there with 0.120 ns of slack at the slow
       corner.
   * - F9
     - Followers cut to 2.8 mA cut off in a long run when the input common mode sits 50 mV low.
     - breaks return loss and the eye
     - Size the followers from the worst-corner sink current of the headroom run.
     - Headroom table of ``blocks`` at every corner, and the 31-bit run with the pad's common mode
       moved (note "TIA follower sinks in a long run").
     - Open. The drawn followers already keep only 0.17 to 0.65 mA in the 31-bit run with the pad
       50 mV off VTT, in scratch runs on the cells of 072afc4, so they were not cut. Pending as
       ``follower_long_run``.
   * - F10
     - A delay resized for less reach stops inside the eye's edges in the scan, and the delay turns
       supply noise into clock jitter that the budget leaves out.
     - hides jitter
     - Keep half the widest eye as the reach, and regulate the delays or budget their supply jitter.
     - Delay reach at ff (0.55 and 0.55 UI in the ``.ci/run`` of ad34f2a) and project row
       ``delay_start_skew``.
     - Budgeted. The reach is kept with the lighter delay lines. ``blocks`` prints the clock path's
       supply slope (``delay_supply_ps_per_mv``, 0.99 / 1.36 / 0.67 ps/mV at tt / ss / ff in scratch
       runs of the delay bench of fc14a45), and the budget names the delay's share as
       ``budget_delay_supply_jitter_ps`` for 18 mV peak of supply noise (note "Supply jitter of the
       delay lines"), 12.6 / 17.3 / 8.5 ps rms in the ``.ci/run`` of 622d80f, where the jitter
       tolerance estimate fell to 0.44 / 0.34 / 0.55 UIpp with it.
   * - F11
     - The model's pulses are AC responses scaled by one gain, and the model eye is 15 % below the
       transistor eye at tt.
     - costs the scan and every model figure
     - Fit the pulses to a transistor transient of the front end at the chosen codes.
     - Model eye against the transistor lane at every corner.
     - Open. Pending as ``model_eye_target``.
   * - F12
     - The scan moves the data slicers and their delay while the phase detector uses their bits.
     - the scan can't run on live traffic
     - A monitor slicer with its own trim and delay.
     - Scan cases with the CDR's phase error printed, and the scan's edges against the transistor eye.
     - Built. The monitor, a ninth slicer with its own trim, delay line and retiming, is in the
       transistor lane and in the model, and the scan compares it bit by bit with data slicer 0. The
       scan cases print the CDR's phase error at every point and hold it within 0.2 UI, with no data
       code moved, and passed in the ``.ci/run`` of 811e29f, except ``scan_hysteresis`` and
       ``scan_payload``, which stand as listed misses of the logic bench. The scan's edges against
       the transistor eye at the monitor's sampling point are still missed, pending as
       ``scan_height`` and ``scan_width``.
   * - F13
     - The jitter tolerance is read from four SJ periods on a ring without jitter.
     - overstates a stretch figure
     - At least 64 periods, the ring's random walk, PRBS31, and the integrator's fraction dithered onto
       the fine LSB.
     - ``jtol_1mhz_uipp`` with its record length.
     - Open. The integrator's fraction is dithered onto the fine LSB (``jtol_1mhz_uipp`` 0.61, 0.59 and 0.59 UIpp at
       tt, ss and ff in the ``.ci/run`` of 21b3cce), but the estimate still reads four SJ periods on a ring without jitter.
       Pending as ``jtol_record``.
   * - F14
     - The lock case asserted only a positive lock time, four error codes were never driven, and every
       model offset was 0.21 mV.
     - a test that can't fail
     - Assert the limit, drive every error code, and calibrate eight unequal offsets.
     - Logic bench.
     - Fixed. In the ``.ci/run`` of 21b3cce the logic bench asserted the 60 us limit, drove error codes 1 to 10 and passed
       ``offset_spread``. Code 11, the frequency check's, is driven by ``loss_ring_step`` (``.ci/run``
       of 996cd28).


Fourth round: the third stage's plan
------------------------------------

The plan of the third stage (the slicer drawn, a model that follows the CTLE codes, an adaptive CTLE,
a 16 dB channel and a second lane) was read against the built lane by one reviewer who had no part in
it, with hand calculations and no simulation. The adaptive CTLE and the sampling phase chosen from the
monitor slicer were then read once more in the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - G1
     - A first draft of ``slicer_resolution`` ended at outputs 90 % apart and started at the clock's
       edge, which adds 30 to 55 ps to the 272 ps of the schematic at ss, and the latch nodes carried no
       wire estimate.
     - the new row fails before the layout
     - The row takes the definition of ``resolve_s`` at 1.12 V of common mode, and the latch is sized
       for 15 % of margin at ss with wire estimates on ln, lp, dp and dn.
     - ``slicer_resolution`` of ``benches/slicer_decide.sp`` in ``signoff/slicer.toml`` at every corner,
       and the same deck in the ``blocks`` bench as ``slicer_resolution_ps`` (project row
       ``slicer_resolution_margin``, at most 255 ps).
     - Open. Sized on the schematic with 3 fF estimates, the slicer decided in 253.9 ps at ss, but the
       drawn slicer's extraction put more on those nodes and on lnb and lpb, and it decides in 220.1,
       285.8 and 167.5 ps at tt, ss and ff (``signoff/slicer.toml`` in the ``.ci/run`` of 996cd28,
       SIGNOFF PASS), 4.7 % inside the limit at ss. Pending as ``slicer_resolution_margin``.
   * - G2
     - An extraction that keeps each of the DAC's 1346 units as its own device adds about 11,000
       devices to the lane and takes CI past its limit.
     - breaks CI's 120-minute limit
     - Measure the lane's CPU per UI first, and if the units stay apart, simulate a netlist with each
       set of parallel units merged into one ``m=`` device and Magic's capacitance kept, given to both
       configurations as the slicer's extracted netlist.
     - The lane's early pass at tt on three netlists (note "Slicer extraction with its DAC units
       apart"), ``cpu_seconds_per_bit`` of every ``lane`` run, and signoff's match of the merged
       netlist against the schematic in ``signoff/slicer.toml``.
     - Fixed. Magic kept the units apart (1555 transistors in the first drawing, 1553 in the last),
       and eight such slicers reached 10.9 GB before the first time step, so ``make extract`` merges
       them into 78 devices (``layout/merge_units.py``). The early pass took 4.16 s a UI with schematic slicers and 5.13 s
       with the merged extraction. In the ``.ci/run`` of 996cd28, every bench of ``signoff/lane.toml``
       ran on the merged extraction with every row of the specification met, the early pass took
       4.91, 4.77 and 5.33 CPU seconds a UI and the compared pass 6.10, 4.48 and 6.92 at tt, ss and
       ff, and CI took 35.8 minutes. The same decks with schematic slicers, run after it on a less
       loaded machine, took 3.32, 3.18 and 3.51 and 5.25, 4.36 and 6.34 ("TIA and slicer layout",
       section "Extraction beside the schematic"). In the ``.ci/run`` of 0e49d7c, with nothing else
       running, the compared pass took 7.63, 5.93 and 9.04 CPU seconds a UI and the whole run 40.5
       minutes and 239 CPU minutes (note "CI time against its aim of 30 minutes").
   * - G3
     - The model holds one pulse set and stops at any other CTLE code, its AC pulses carry one gain taken
       at code 3,3, and the reset codes 0,0 leave the eye closed on 14 dB, so adaptation can't start.
     - the adaptive row can't be measured, one start case breaks lock
     - Pulse sets for every code pair from AC responses with the fitted compression, followed live and
       checked by transient at three codes, and reset codes that lock at every corner.
     - ``ctle_adapt_eye`` at every corner, with the three-code model error printed.
     - Open, not built. Pending as ``model_ctle_codes`` and ``ctle_adapt_eye``.
   * - G4
     - The band search keeps the bracketing band nearer the target, which can leave about 1 % of fine
       range toward a rail before any mismatch, too little for a second ring on the same band.
     - breaks the second lane's lock and drift
     - Count both rings and keep the band whose worse lane has the most room, and widen the fine range,
       or give each ring its own band.
     - Fine room of both lanes at the worst target, every corner, after drift and 3 sigma mismatch.
     - Open, not built. Pending as ``second_lane``.
   * - G5
     - LOS alternates a relock and a full retrain, and a fine rail calls the band search, so one lane's
       unplug or rail moves the shared band under the other lane.
     - breaks the lane that is locked
     - The shared band is frozen while either lane is locked, and a single lane retrains its fine set
       alone.
     - A logic bench case that unplugs each lane while the other stays locked.
     - Open, not built. Pending as ``second_lane``.
   * - H1
     - A row of 100 mVppd where the data clocks sample is met by today's codes, and the figure is read at
       the clock's crossing rather than one aperture later.
     - the new mode is not judged
     - Read the eye at the clock plus the aperture and require 90 % of the same run's best-phase eye, and
       a model case with a known best code.
     - The project row on the transistor lane at every corner, and the model case.
     - Open, not built. Pending as ``sampling_phase``.
   * - H2
     - With stage 2 adapted first the loop can't reach the sweep's picks from a middle reset pair.
     - the row passes a wrong pair
     - Stage 1 first, stage 2 once stage 1 tops out, the reset pair on that path, 5 % against the sweep.
     - ``ctle_adapt_eye`` at every corner.
     - Open, not built. Pending as ``ctle_adapt_eye``.
   * - H3
     - The loop zeroes a crossing-time difference that the model builds from AC pulses, and it can't be
       run on transistors.
     - silicon may settle on codes no row judged
     - Print the crossing-time difference from the compared pass at the adapted pair and from front-end
       transients at its two neighbours, whose sign must change between them.
     - Compared pass and front-end transients at every corner.
     - Open, not built. Pending as ``ctle_adapt_eye``.
   * - H4
     - At ff the largest opening sits 0.2 UI after the crossing, where the early jitter excursion already
       samples before it.
     - loses the jitter tolerance and the early margin
     - Choose the largest opening among codes at least about 0.3 UI from the scanned early edge, and rerun
       the jitter search at the chosen code.
     - Jitter tolerance at the chosen code at every corner.
     - Open, not built. Pending as ``sampling_phase``.
   * - H5
     - A signal lost during a monitor scan is seen by neither detector, and the clocks move on noise.
     - the clocks move on noise, then a retrain
     - Lock windows stay live during monitor scans, signal-detect points are interleaved, and the clocks
       move only when the best opening wins by a set margin.
     - A logic bench case that loses the signal during a scan.
     - Built for the scan, open for the clocks. Lock windows stay live during scans, a signal-detect
       point runs before every scan point and a failed one ends the scan, and ``scan_signal_loss``
       ended in LOS with the data codes where they were in the ``.ci/run`` of 811e29f. The data
       clocks are not yet moved by the logic, pending as ``sampling_phase``.
