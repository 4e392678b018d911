# Tracking band of a scan that the silence ends

## What failed

The logic bench case scan_signal_loss missed on the typical parameters refitted with nine slicer
offsets (commit c08e2aa). The scan, the sequencer and the codes did what the case asks. The scan was
busy at the silence and ended with code 1 1.306 µs into it, the lane went to LOS waiting for a
signal with error code 12 and one signal loss, and no data code moved. The CDR's largest phase error
at the scan points read 0.2317 UI against the tracking band of 0.20 UI.

## Cause

The case silences the transmitter at 150 µs, in the middle of point 21 of the trim-high direction.
A scratch copy of the testbench of commit 3e9fa2b printed every new largest phase error with its
time. Up to 150 µs the largest was 0.1130 UI, reached at 102.5 µs. From 150.35 µs the error grew, in
steps of up to 0.0044 UI a clk250 cycle, passed 0.20 UI at 151.13 µs and reached 0.2317 UI at
151.21 µs, all within point 21. A silent line gives the phase detector no transitions, so the CDR cannot track, and
its phase walks until the lock window ends the scan. The band is meant for points on live traffic,
so over the silence the check measured the wrong thing. With the parameters before the refit the
walk stayed under 0.20 UI in the same 1.3 µs, which is why the case passed then.

## Fix

The testbench judges the tracking band on the scan points before silent_at_us alone and prints that
figure as live_phase_error_max_ui, beside phase_error_max_ui over every point. For the cases without
a silence the two are the same. The band and every other check of the case are unchanged. Run alone
on the refitted parameters at commit c489f8d, the case now passes with live_phase_error_max_ui=0.1130 and
phase_error_max_ui=0.2317.
