Design review of the lane plan
==============================

The plan was read against the requirements by reviewers who had no part in it. They worked concrete
cases through it by hand and with small numpy models, and reported only faults that they could show.
Every fix below is in the plan, and no limit was eased. The last column names the test or run that
covers each finding today, and says plainly where nothing covers it yet. Figures quoted there come
from the ``.ci/run`` of commit 1e41619 on a clean clone (schematic netlists, transistor level).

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
       The table shows one device of the CTLE common-mode loop (``xmo1``, under 10 uA) leaving
       saturation during the run, so the printed worst figure is negative. No row bounds it.
   * - R2
     - The pad sees the open-loop A(s). Open-loop poles at 1.3 GHz leave A(1 GHz) 3.5 dB down and
       8.9 dB of return loss.
     - breaks return_loss, peaking_high
     - TIA targets set on A(s): natural frequency of at least 2.5 GHz at ss, A(1 GHz) within 1 dB of
       A0, Zin within 50 +- 15 ohm to 1 GHz.
     - TIA AC with the pad and a CTLE1 load in the ``blocks`` bench (V(out)/V(pad), S11, Zin, and a
       rational fit of the open-loop poles and zero), row ``return_loss``. The fitted natural frequency
       at ss is 2.3 GHz, short of the 2.5 GHz of the fix, and A(1 GHz) stays within 1 dB of A0.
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
     - Not covered yet. The logic and the model are not built, so rows ``lock_time`` and
       ``logic_bench`` are pending.
   * - R5
     - A band search at the middle fine code keeps the lower band just below the next band's middle,
       and the fine code clips at 255.
     - breaks lock_time near a band edge
     - Keep whichever bracketing band has its middle-code count nearer the target.
     - Not covered yet. The logic bench case of the plan does not exist, so the row stays pending.
   * - R6
     - Offset calibration runs while the host sends, and a 40 to 50 ohm output short passes about
       15 mV of data, which decides the 32-sample vote.
     - breaks offset_trimmed in the lane
     - Mute at CTLE1 as well, steering its pair current to a dummy pair, with a small short at CTLE2.
     - The ``lane`` bench prints the slicer-input residual with mute on, transmitter and both
       aggressors running (about 0.1 mV). Offset calibration on the model is not built yet.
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
       swing printed by the ``blocks`` bench. The rows are met, but the slowest node takes 710 ps at
       ss against the 300 ps of the fix, because two nodes must carry all of the reach at ff.
   * - R9
     - The planted TIA fault of RF halved gives about 14 dB of return loss and passes.
     - the fault would not be caught
     - Plant RF doubled instead (the 100 ohm differential value used on each side).
     - Not covered yet. The faults are not planted in this first lane and stand in the pending list.
   * - R10
     - The eye estimate assumed 20 % residual ISI and 35 mVpp of crosstalk an aggressor, where a
       pulse-response model gives 32 to 40 % and 40 to 58 mVpp.
     - costs margin on eye_height and eye_width
     - Slicer-input swing of about 400 mVppd, a peak-distortion budget at ss, CTLE code chosen on the
       smaller of the two margins.
     - Partly covered. Rows ``eye_height`` and ``eye_width`` run on transistors at every corner. The
       budget in ``model/budget.py`` is not written yet, and the CTLE code is chosen here on the
       flattest response at 1 GHz, not on the margins.
