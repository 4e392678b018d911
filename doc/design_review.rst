Design review of the lane plan
==============================

The plan was read against the requirements by reviewers who had no part in it. They worked concrete
cases through it by hand and with small numpy models, and reported only faults that they could show.
Every fix below is in the plan, and no limit was eased. The last column names the test or run that
covers each finding today, and says plainly where nothing covers it yet. Figures quoted there come
from the ``.ci/run`` of commit c06bda1 on a clean clone (the TIA as its extracted layout, the other
blocks as schematic netlists at transistor level, the fitted model and the logic in Verilator).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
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
   * - R3
     - Ring bands of 350 to 720 MHz at typical reach only 504 MHz at ss and start at 455 MHz at ff.
     - breaks ring_high at ss, ring_low at ff
     - Bands span 330 to 830 MHz at typical, geometric at about 6.3 % a band, fine DAC referenced to
       the band current.
     - Rows ``ring_high``, ``ring_low`` and ``ring_overlap`` of the ``blocks`` bench at every corner.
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
   * - R5
     - A band search at the middle fine code keeps the lower band just below the next band's middle,
       and the fine code clips at 255.
     - breaks lock_time near a band edge
     - Keep whichever bracketing band has its middle-code count nearer the target.
     - Logic bench case ``band_edge`` (target 0.5 % below a band's middle code, fine code at lock at
       least 16 codes from either rail). A copy that always kept the lower band failed it at fine 255.
   * - R6
     - Offset calibration runs while the host sends, and a 40 to 50 ohm output short passes about
       15 mV of data, which decides the 32-sample vote.
     - breaks offset_trimmed in the lane
     - Mute at CTLE1 as well, steering its pair current to a dummy pair, with a small short at CTLE2.
     - The ``blocks`` and ``lane`` benches print the slicer-input residual with mute on, transmitter and
       both aggressors running, without device bypass, and the model takes it as its mute residual, so
       ``offset_cal`` runs on the model with it in every training run.
   * - R7
     - Two CTLE stages at 2 dB each at code 0 use the whole 4 dB, and the TIA's zero adds 0.2 to 0.8 dB.
     - breaks peaking_low
     - At most 1.5 dB a stage at code 0 and 0.5 dB from the TIA, 8 dB a stage kept at code 7.
     - Row ``peaking_low`` at every corner, with the TIA's share printed by the ``blocks`` bench.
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
   * - R9
     - The planted TIA fault of RF halved gives about 14 dB of return loss and passes.
     - the fault would not be caught
     - Plant RF doubled instead (the 100 ohm differential value used on each side).
     - Fault ``tia_rf_doubled`` (RF doubled in the layout script and the schematic alike, so LVS
       still matches). Since commit 118ca23 it runs in ``signoff/tia.toml``, where row
       ``tia_return_loss`` on the extracted TIA alone fails at tt (9.4 dB) and ss (6.7 dB) in the
       release run of 118ca23.
   * - R10
     - The eye estimate assumed 20 % residual ISI and 35 mVpp of crosstalk an aggressor, where a
       pulse-response model gives 32 to 40 % and 40 to 58 mVpp.
     - costs margin on eye_height and eye_width
     - Slicer-input swing of about 400 mVppd, a peak-distortion budget at ss, CTLE code chosen on the
       smaller of the two margins.
     - Rows ``eye_height`` and ``eye_width`` on transistors at every corner, at the CTLE code that the
       model chooses on the smaller of the two margins. ``model/budget.py`` prints the peak-distortion
       eye of the fitted pulses beside them (106, 147 and 126 mVppd at tt, ss and ff).


Second round: the logic and model stage against the first lane
---------------------------------------------------------------

The plan's logic, model and scan were read again against the first transistor lane, with hand
calculations and a small numpy model of the fine set. The first lane's waveforms were also read with a
separate script. Every fix is in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R11
     - Two secant steps on 256-cycle counts and a confirming 1024-cycle count within +-1 miss that
       window in 30 to 35 % of starts, and the retry takes lock past 60 us.
     - breaks lock_time
     - The last fine step is computed from one 1024-cycle count, and the CDR takes over with no
       confirming count.
     - Logic bench cases ``lock_p300`` and ``lock_m300`` (fine-set residual printed, -376 to +224 ppm on
       the typical set), and row ``lock_time`` at every corner over four reference phases at +300 and
       -300 ppm.
   * - R12
     - The data and edge demux dividers have no common reset, so in about half of power-ups each edge
       bit is compared with data 4 UI away and the loop wanders to its time-out.
     - breaks lock in silicon
     - One divider for both demuxes, with a reset driven from the logic, and no ``.ic`` on any divider.
     - The ``demux`` bench runs the lane's pair from both starting states of the divider and prints
       ``demux_edge_alignment_errors`` (0 at every corner). Logic bench case ``edge_late`` (edge word
       four bits late) ends in error code 7. The lane decks release the reset from a source and pin no
       divider.
   * - R13
     - The ring bench measured fine codes 0 and 255 only, so the model's fine DAC was a straight line and
       the planted fault of a halved MSB went unseen.
     - the planted fault would not be caught
     - The ring bench measures every fine bit's weight in the bands that hold 450 to 550 MHz, the model
       builds its DAC from them, and ``freq_acq`` stops with an error code when a count moves against
       its step.
     - Fault ``ring_fine_msb_halved``, whose run of ``lock_time`` finds no lock within 100 us at tt and
       ss (error code 4), and logic bench case ``fine_fold`` (error code 4).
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
   * - R15
     - The lane bench placed the transmitter on a ring phase that its second pass no longer had (edge
       clocks 0.24 UI early at tt), and device bypass moved the ring by 1.5 to 2.5 %.
     - the lane was not held as locked
     - No device bypass in a deck that times a clock, the ring bench under the lane's own clock load,
       and the transmitter's bit boundaries placed on the edge clocks that a first pass recorded.
     - ``lock_phase_error_ui`` and ``ring_table_error_ppm`` in every ``lane`` run.

Cases from a second reading of the plan
---------------------------------------

These cases were found by reading the plan and the specification. Each was then run in the shortest
simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - Two unreset ring/2 dividers can start opposite, so the edge word sits 4 UI from the data word.
     - breaks lock in half of power-ups
     - As R12: one divider with a reset for both demuxes.
     - As R12.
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
       the note "Ring fine range against temperature"). Listed as ``fine_range_drift`` in
       ``signoff/pending``.
   * - C3
     - With locked tied to the PRBS checker, a host that sends payload after training drops locked,
       and a reset under payload times out in PRBS sync.
     - users who gate words with locked get no data
     - PRBS only ends training or serves the test mode. In data mode locked follows the CDR's own
       state (transitions present, votes balanced).
     - Logic bench case ``payload_lock`` (no drop in data mode) and ``data_gap`` (drop and relock).
   * - C4
     - A second 1024-cycle count, needed when the last 256-cycle count lands near a count boundary,
       takes lock past 60 us.
     - breaks lock_time
     - As R11: no confirming count. The lock-time runs sweep the reference phase.
     - Row ``lock_time``: eight runs a corner (+300 and -300 ppm, four reference phases each).
   * - C5
     - The margin scan moves the data slicers whose bits the CDR uses, so the loop drifts during a scan.
     - the scan measures at a wrong phase
     - One delay serves all four data clocks, so the four data trims move together and the CDR keeps
       running (a held fine code drifts off the eye within microseconds). The CDR's integrator skips
       every word in which the scan found an error, each point with errors is followed by a return to
       the trained point and a reload of the scan's own PRBS reference, and the lock windows are
       ignored while the scan is busy.
     - Logic bench cases ``scan_eye``, ``scan_hysteresis``, ``scan_point``, ``scan_prbs31`` and
       ``scan_reset`` (all passed in the release run of 118ca23), and the scan in every ``lane`` run.
