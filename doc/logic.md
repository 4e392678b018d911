# Receive logic

The logic takes the eight data and eight edge bits that the demuxes deliver on `clk250` (ring / 2),
packs them into 32-bit words, and trains the lane from reset: it picks the ring's band and fine code
against `ref_clk`, trims the eight slicers, pulls the ring onto the incoming edges with a bang-bang
loop and confirms the result on PRBS7. A ninth slicer, the monitor, samples beside data slicer 0
with a trim and a delay code of its own. It detects the signal by amplitude, and once the lane is
locked it scans the error-free region around the data slicers' point without moving them. A lane
that loses lock or its signal later, or whose fine code drifts near a rail, trains again on its
own. The top is `rx_logic` in `rtl/`, one module a file.

| Module | Clock | Job |
|---|---|---|
| `deserializer` | clk250 | 8:32 for data and edges, 2:8 for the monitor, makes `word_clk` = clk250 / 4 |
| `freq_acq` | word_clk, ref_clk, clk250 | counts clk250 over a window of ref_clk cycles, band search from below the target, secant fine set, frequency checks on request |
| `divider` | word_clk | sequential signed divider for the fine steps |
| `offset_cal` | word_clk | successive approximation of the nine trims with the front end muted |
| `cdr` | word_clk | Alexander phase detector and second-order loop on the fine code, lock and alignment detectors |
| `prbs` | word_clk | PRBS7 and PRBS31 generator and self-synchronising checker, 32-bit error counter |
| `sequencer` | word_clk | training steps with their time-outs and error codes, loss of lock and retraining, `locked` |
| `signal_detect` | word_clk | sets the monitor's threshold above and below zero in turn and judges each pair of windows against data slicer 0 |
| `margin_scan` | word_clk | steps the monitor's trim and delay out from the data slicers' point and counts the bits on which it differs from data slicer 0, with a signal-detect point between its points |
| `registers` | word_clk | host registers and overrides |

## Ports

| Port | Dir | Width | Use |
|---|---|---|---|
| clk250 | in | 1 | demux clock, ring / 2 |
| ref_clk | in | 1 | 62.5 MHz reference, asynchronous to the ring |
| rst_n | in | 1 | asynchronous reset, active low |
| dq | in | 8 | data bits, dq[0] earliest |
| eq | in | 8 | edge bits, eq[k] between dq[k] and dq[k+1] |
| mq | in | 2 | monitor decisions of the ring cycles whose data slicer 0 bits are dq[0] and dq[4], on the same clk250 edge |
| bus_write, bus_addr, bus_wdata | in | 1, 6, 32 | register bus on word_clk, word addresses |
| bus_rdata | out | 32 | read data, one word clock after the address |
| word_clk | out | 1 | clk250 / 4, 62.5 MHz when locked |
| word | out | 32 | received word, word[0] earliest |
| locked | out | 1 | see below |
| demux_rst | out | 1 | holds the demux divider, active high |
| band, fine | out | 4, 8 | ring codes |
| ctle1, ctle2 | out | 3, 3 | CTLE codes from the host |
| mute | out | 1 | CTLE mute |
| delay | out | 7 | data-clock delay code from the host |
| trim | out | 64 | signed trims: [7:0] data 0 to [31:24] data 3, [39:32] edge 0 to [63:56] edge 3 |
| monitor_trim | out | 8 | signed trim of the monitor, coded as each byte of `trim` |
| monitor_delay | out | 7 | delay code of the monitor's clock, from data slicer 0's ring phase |

## Clocks and reset

`demux_rst` is asserted at once by `rst_n` and released by a two-flop synchroniser on `ref_clk`,
because `clk250` only runs once the divider that `demux_rst` holds is free. The clk250 domain is
cleared by the same signal and released by its own two flops, and the word domain is released by two
flops on `word_clk`, which the deserializer makes from clk250. The word register changes on the
clk250 edge after the fourth byte and `word_clk` rises two clk250 cycles later, so the word domain
samples it 8 ns from either change.

Every code to the lane (band, fine, CTLE, mute, delay, trims and the monitor's trim and delay)
comes straight from a register of its own on `word_clk`. The override muxes, the monitor's trim
adder and the choice between the fine set and the CDR all lie in front of these registers, so a DAC
never sees a code settle within a word. `rst_n` clears them directly. The word clock is stopped
while `rst_n` is low and for several ref cycles after it rises, so the registers hold their reset
values (band 4, fine 128, mute on, CTLE 0, delay 64, trims 0, monitor trim 0, monitor delay 64)
until the word domain leaves reset. From then on every code reaches the
lane one word clock after the logic changes it.

Every crossing between the three clocks is in `freq_acq` or in the tick:

- A count request carries a two-bit Gray tag into the ref domain through two flops. It leaves a
  word clock after the codes for the count change, when they reach the lane. A tag that differs
  from that of the present window starts a new window, also in the middle of one, and the gate
  stays low for two ref cycles first, so that the ring counter sees it rise and clears. The window
  length is held steady from the request until its answer or the next request, so the ref domain
  reads it directly.
- The ref domain's window gate reaches the clk250 counter through two flops.
- The answer toggles back through two flops three ref cycles after the gate falls, when the count
  has long stopped, and the tag of its window has held since the gate fell. The word domain drops
  an answer whose tag is not that of its latest request, so every request gets exactly one count
  of its own. The count is read in the word domain, which is synchronous to clk250.
- A toggle every 64 ref cycles gives the sequencer a tick of 1.024 µs through two flops, so every
  time-out is timed by the reference and not by the ring, whose frequency is unknown until the
  fine set ends.

## Training

| State | Code | Leaves when | Time-out | Error codes |
|---|---|---|---|---|
| RESET | 0 | two ticks (≥ 1.024 µs) for the ring and bias to settle | none | 1 |
| BAND | 1 | the band search has picked a band | 16 ticks | 1, 2 |
| FINE | 2 | the fine set and the offset calibration have both finished | 40 ticks | 1, 3, 4, 5 |
| ACQUIRE | 3 | a 64-word balance window has a vote in half its words or more and a net vote within ±16 | 16 ticks | 1, 6, 7 |
| TRACK | 4 | a 128-word lock window is good, to FREQ_CHECK once the lane is trained and outside the PRBS test mode, else to PRBS_SYNC | 8 ticks | 1, 7, 8 |
| PRBS_SYNC | 5 | checker synchronised and 64 error-free words | 8 ticks | 1, 9 |
| LOCKED | 6 | a lock window or a frequency check fails, or a signal-detect pair finds no signal (to LOS), or the CDR's integrator comes within 8 codes of a rail (to BAND) | none | 10, 12 |
| FAILED | 7 | the host writes restart, or a signal-detect pair finds a signal after one found none in FAILED (to BAND) | none | holds the code |
| LOS | 8 | 4 ticks with a signal after it was entered, for a relock in ACQUIRE or a new training in BAND, in turn | none | 1, 12 |
| FREQ_CHECK | 9 | a 512-cycle count of clk250 lies within 4 of 4096 at the 1024-cycle scale | 10 ticks | 1, 11 |

The first window that ends in a state began before it and is skipped. A failure sends a lane that
has not been trained yet (STATUS bit 1) to FAILED, where it waits for the host or for a new signal
(section Signal detect). A trained lane goes to LOS instead and keeps trying on its own. ERROR_CODE
keeps the code of the last failure until a restart, also once the lane has locked again.

The codes in the table are those that STATE reads. The rest of the logic sees the state only
through two decodes made in the sequencer itself, so a state can be renumbered there alone:

- `in_loop` gives the fine code to the CDR while it runs and in ACQUIRE, TRACK, PRBS_SYNC,
  FREQ_CHECK, LOCKED and LOS, and to the fine set otherwise. LOS keeps the CDR's held code, which a relock starts from.
- `in_locked_state` tells the margin scan that the sequencer is in LOCKED.

The signal detect reaches the sequencer as a pulse at the end of every pair of windows with its
verdict, and a flag that a pair has ended since the detect last took the monitor back.

| Code | Cause |
|---|---|
| 1 | no reference: 4096 word clocks without a tick, in any state but LOCKED and FAILED |
| 2 | band time-out |
| 3 | frequency-acquisition time-out, where a ring that cannot reach the target ends with the fine code at a rail |
| 4 | a count moved against its step (folded fine table) |
| 5 | a trim at a rail |
| 6 | acquisition time-out |
| 7 | edge word misaligned |
| 8 | tracking time-out |
| 9 | PRBS time-out |
| 10 | fine code within 8 codes of a rail while locked, which starts a new training |
| 11 | frequency check outside its tolerance, or without an answer within 10 ticks |
| 12 | signal lost: a signal-detect pair found no signal in LOCKED or in LOS, and LOS waits for one |

**Band search.** Bands are counted at fine code 128 over 128 ref cycles each, upwards from band 4,
which lies below the target at every corner (395 and 424 MHz on the ss and ff tables of the logic
bench). The target is 4096 counts at the 1024-cycle scale,
four clk250 cycles a ref cycle. After a count below the target the search moves up by as many bands
as that count shows must still lie below it, given that no band step exceeds 8 %. A count C allows
j steps while C × 1.08^j ≤ 4096, and at least one step is taken. The steepest step is 6.9 % on the
typical table and 7.2 % on the ff table of the logic bench. The first count above the target ends
the climb, and if the band just below it has not been counted, the search steps down one band at a
time. It ends with two adjacent bands that bracket the target, both measured, and the one whose
count is nearer the target is taken. At the ends of the range the missing band is estimated 1/16
away. On the typical table the search counts bands 4, 6, 7 and 8, as many counts as the binary
search it replaces.

**Clock range.** clk250 locks at 250 MHz, but no search can keep it at or below its lock point,
because the band above the target must be counted to bracket it, and the transmitter may run 300 ppm
fast. The search instead never counts more than one band above the target, and the fine set steps
from there towards the target, so clk250 stays below 250 MHz × 1.08 = 270 MHz against the nominal
reference. The binary search that this replaces started at band 8 and then counted band 4 or 12,
four band steps away. Evaluated on the measured ring table of the bench's ss copy (not simulated
with the old logic), it would have counted band 12 at 313 MHz of clk250, and on the ff copy it would
have started at 274 MHz. A host that overrides the band can still take the ring anywhere.

The flow therefore times clk250 at 3.70 ns (270.3 MHz) and word_clk at 14.8 ns, not at the lock
point. We checked the bound on both sides:

- The logic bench fails a lock case whose clk250 goes above 270 MHz before lock. search_ss and
  search_ff, on ring tables scaled to the corners' extremes, reached 264.2 and 265.4 MHz.
- The training harness prints the highest clk250 frequency (ring / 2 on the model) at any code that
  the logic drove, and the blocks bench reports the highest of its eight runs as
  `training_clk250_max_mhz`. With the fitted parameters of the CI run of b7690df it was 256.5 MHz
  at tt, 254.6 MHz at ss and 258.2 MHz at ff (results below). The search overshoots 1.6 MHz more at
  ff than at tt, and 2.0 MHz less at ss. The timed 270.3 MHz lies 4.7 % above the highest of them.
  The project row `training_clk250_max` in `signoff/lane.toml` holds the figure to 270.27 MHz at
  every corner.
- The flow bench at commit 1097e80 met setup and hold at 3.70 ns at both Liberty corners, with
  0.120 ns of setup slack at the slow corner (section Flow).

**Fine set.** The first step uses a slope taken from the two bracketing counts (a fine range is about
1.5 band steps). A 256-cycle count then gives the secant slope over codes 128 and the new code, and
the next step. A 1024-cycle count gives the last step, again with the secant of the last two counts,
and the CDR takes over without a confirming count. Slopes are clamped to 215 to 610 ppm a code. If
the last step would leave the fine range, the code stays at the rail and the fine set keeps counting
on 1024 cycles, because only a count shows whether the ring has come within reach. A ring that
cannot reach the target therefore ends in the FINE time-out (code 3). A count that moves against its
step by more than the count noise (24 counts after the 256-cycle count, 12 after the 1024-cycle count,
at the 1024-cycle scale) stops the fine set with code 4. This is how a folded fine table shows.

**Offset calibration** runs during the fine set. It mutes the CTLE, waits 16 words, then decides
each of the eight trim bits from MSB down on all nine slicers at once, 5 words of settling (one of
them for the trim's output register) and 4 words of votes a bit (8 samples of a slicer a word, 32 a
step). Data slicer k gives bits k and k+4 of every byte, edge slicer k the same bits of the edge
word, and the monitor the eight bits of its own word, so every slicer gives 8 samples a word. A
slicer that reads one in at least 16 of 32 samples has its threshold below zero, so the trial bit
stays. The search thus ends on the last code whose threshold lies below zero, up to a step short of
the ideal. Two more votes, at that code and at the one above, keep the code above when their counts
of ones sum to more than 32, which happens exactly when its threshold lies nearer zero, whatever the
slicer noise. A trim that ends at -128 or +127 fails the calibration with code 5.

**CDR.** For each pair of data bits with a transition, the edge bit equal to the earlier data bit
means the edge clock came early, and the fine code goes down. The majority of the 32 pairs of a word
gives a vote of -1, 0 or +1, and the fine code is the integrator (8 integer and 8 fraction bits) plus
the proportional step times the vote. A first-order sigma-delta adds the integrator's fraction as a
carry, so that the code's average follows the integrator between codes. The fine code reaches the
ring three word clocks after the word register loads (two in the loop and one in the code's output
register), which is less than four word clocks after the earliest bit of the word was sampled.

| Gear | Proportional | Integral | Phase step a word |
|---|---|---|---|
| Acquisition | 4 codes | 1/16 code a vote | about 0.04 UI at 300 ppm a code |
| Tracking | 1 code | 1/64 code a vote | one fine LSB, about 0.01 UI |

The sign was checked on the model. With this polarity the loop holds `phase_error_ui` near zero,
and with early and late swapped (the planted fault) it slips cycles after the gear change and never
passes the PRBS step.

## Word alignment

Words start wherever the demux divider happens to start, and no framing is done here, since the
PRBS checker synchronises itself at any bit offset. What matters is that data and edge words come
from the same divider state. With the edge word four bits late, each edge bit is compared with data
4 UI away and the early and late votes cancel at any phase. The CDR therefore also counts the steady
pairs (no transition) whose edge bit differs from the data around it. On the model none of them
did in lock and about 5 % before lock with aligned words, against 50 % (1026 of 2032 in a window)
with the edge word four bits late. If more than a quarter of the steady pairs in a lock window
disagree, training stops with code 7 instead of letting the loop wander.

A good lock window also needs fewer than one steady pair in 16 with an odd edge bit. Slicers that
decide on noise alone at their calibrated trims look much like data to the rest of the window. In
the signal_loss case they gave 15 to 41 % odd pairs, balanced votes and 1700 or more transitions a
window, and without this limit the lane stayed locked through 100 µs of silence.

## Lock in data mode

During training, `locked` rises when the sequencer reaches LOCKED, which needs the tracking gear, the
checker in sync on PRBS7 and the last 64 words error-free. After that the host may send payload, so
in LOCKED `locked` follows the CDR's own lock window and not the checker. A lock window of 128 words
is good when it holds at least 256 transitions, the sum of the votes stays within ±32 and fewer than
one steady pair in 16 has an odd edge bit. A bad window is a loss (below). In the PRBS test mode
(CONTROL bit 1), `locked` also needs the checker in sync and 64 error-free words, and the training
ends on the pattern selected in CONTROL bit 2.

## Loss of lock

A failed lock window or frequency check in LOCKED, or a signal-detect pair without a signal, counts
a loss in EVENTS and goes to LOS, and `locked` falls. The CDR stops, so the fine code holds.
Attempts to lock again start 4 ticks after LOS is entered and 4 ticks after every attempt that
failed. They alternate between a relock on the codes held (ACQUIRE and TRACK, counted as a relock in
STATUS) and a new training from the band search, with a new offset calibration. Without a signal the
timer stands (see below). Both skip the PRBS step, since the lane is trained, so the lane can lock
again on payload, and both end in the frequency check instead. The attempts go on until one locks,
without a host write. A failed attempt leaves its code in ERROR_CODE and returns to LOS. A short gap
is usually over by the first relock, which locked 12.9 µs after the data's return in the data_gap
case, 8.4 µs of it in the check. A longer loss ends in one of the trainings, which take about 45 µs
each.

**Lost signal.** A lost signal is told from a lost lock by the signal detect. When a detect pair
finds no signal in LOCKED, or in LOS after a lock window or a count failed, the sequencer sets error
code 12, counts a signal loss in EVENTS and raises STATUS bit 17, and LOS then holds its timer at
zero until a pair finds the signal again. No attempt is made on noise, and the first one comes 4
ticks after the signal is back. A loss with the signal present leaves STATUS bit 17 low and the
error code as it was, as before. A silent line drops lock either way, through the detect pair or
through the next lock window, whichever ends first, and is then reported as a lost signal within
one more pair. A held line (data_stop) keeps its level beyond both thresholds and counts as a
signal, so it is a lost lock.

**Retry from FAILED.** A lane that fails its first training with a signal present stays in FAILED
until the host writes restart, as before, so that a lane that cannot train on its signal does not
loop. One that sees the signal go and come back in FAILED trains again from the band search, once
for every return, and counts a retry in EVENTS. A pair without a signal must come after the failure,
so a failure on a present signal never retries by itself, and the attempts are at least two pairs
and a training apart. A lane powered up without a signal fails its first training on noise (code 7
in the powerup_no_signal case) and locks once the signal appears. A failure before the calibration
has ended (a band time-out, or no reference by then) leaves the front end muted and the detect
stopped, so that lane waits for the host.

**Frequency check.** If the ring or the transmitter has moved by more than the bang-bang loop can
pull (0.1 to 0.2 % on the model) while the signal was gone, the CDR slips all the time, and the
lock windows cannot see it. A fast ring samples some bits twice, which is never an odd pair, and
the early and late votes cancel as the phase slides through the UI. A slow ring skips bits, and the
odd-pair limit catches it only from 12 to 15 % slow (note "False lock on a relock after the ring
has moved"). A CDR that tracks the data keeps its phase bounded instead, so the ring then runs at
the data's rate on average.

Every lock that skips the PRBS step therefore passes through FREQ_CHECK after TRACK. The sequencer
asks `freq_acq` for one count of clk250 over 512 ref cycles on the present codes, while the CDR
keeps the fine code. The count goes through the same tagged windows as the training's counts, and a
new training's start drops a check in flight. The lane goes on to LOCKED if the count lies within
4 of 4096 at the 1024-cycle scale, and fails with code 11 otherwise. After a failed relock, the
next attempt from LOS is a new training. The tolerance covers the transmitter's 300 ppm (1.2 counts) and one count of
quantisation (2 at this scale), and a ring 0.15 % or more from the target always fails. A CDR that
slips by 0.2 % is therefore caught at any transmitter offset.

The window is half of the fine set's last one, so that a relock after a short gap still locks
within the 20 µs of the data_gap case (section Results on the model). The first training from reset
keeps its PRBS step without a check, so its lock time is as before.

In LOCKED the sequencer runs the same check back to back, and a count outside the tolerance is a
loss like a failed lock window. This catches a
ring that moves beyond the loop's reach while the data goes on, which the lock windows miss for the
reasons above (the locked_ring_step case).

## Signal detect

The trimmed slicers toggle on their own noise (1.5 to 1.8 mV rms against trims within one step of
the 50 % point), so a transition count cannot tell noise from data. The monitor slicer detects the
signal by amplitude instead. At the data delay code it samples where data slicer 0 does, and the
detect puts its threshold DETECT_THRESHOLD trim steps above its calibrated trim for one window and
as far below for the next (16 steps by default, 39 mV at 2.41 mV a step). Each window is 6 words of
settling and 32 words counted, 256 monitor decisions, so a pair takes 76 words (1.2 µs).

| Condition on a pair | Limit | In lock | On the crossings | Noise alone |
|---|---|---|---|---|
| Decisions on which the monitor agrees with data slicer 0, both windows | at least 320 of 512 | about 512 | about 384 | about 256 |
| Decisions beyond the threshold (ones above it, zeros below it), both windows | at least 32 of 512 | about 512 | about 128 | none |

The model's data eyes are 140 to 190 mVppd at the data clocks, so in lock every sample clears both
thresholds. Noise alone is about 20 standard deviations inside them, so the monitor decides the same
way on every bit of a window, while data slicer 0 can read ones in 5 to 95 % of its bits on noise.
One side alone can therefore agree on up to 95 % of the bits, but the two sides' agreements sum to
one window's bits, so their sum is judged, and with 512 bits the sum on noise lies 5.7 standard
deviations below its limit. Outside lock (LOS, FAILED) the held ring can sample anywhere in the UI,
and on the crossings about half the bits of random data lie near zero, which takes the sum down to
about three quarters of both windows and the count beyond the thresholds to about a quarter. The
count beyond the thresholds is the amplitude test itself. It holds for any pattern with runs of two
bits or more, since a bit inside a run lies beyond one of the two thresholds at any phase.

The detect runs whenever the calibration does not mute the front end and no scan holds the monitor,
in every state. It starts a new pair whenever it gets the monitor back, and STATUS bit 16 shows the
latest pair's verdict once a pair has ended. The sequencer acts on it in LOCKED, LOS and FAILED only
(section Loss of lock). The host's override of the monitor's trim replaces its calibrated trim,
from which the detect and the scan step.

## Fine code near a rail

While locked, the ring drifts with temperature and supply (note "Ring fine range against
temperature") and the CDR follows with the fine code. The band never changes while locked,
because a band change steps the ring 1.5 to 2.7 UI within three words and the words would lock
again shifted. When the integer part of the CDR's integrator comes within 8 codes of either rail
in LOCKED, the sequencer instead sets STATUS bit 7 and error code 10, counts a rail retrain in
EVENTS and starts a new training from the band search, which picks the band for the drifted ring.
The new lock must pass the alignment check of TRACK and the frequency check before `locked`
returns. A fresh training leaves
the fine code far from the 8 codes: every lock of the logic bench was 45 codes or more from either
rail.

## Registers

Word addresses, read data one word clock after the address. An override register reads back its
override value in [7:0], the code on the port in [23:16] and the enable in bit 31.

| Addr | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0 restart (pulse), 1 PRBS test mode, 2 pattern (0 PRBS7, 1 PRBS31), 3 loopback from the generator, 4 clear error counter (pulse), 5 inject one error in the generator (pulse) | 0 |
| 1 | STATUS | r | 0 locked, 1 trained, 2 tracking gear, 3 checker in sync, 4 CDR lock window good, 5 edge word misaligned, 6 fine at a rail after the fine set, 7 fine near a rail while locked (since reset or restart), 15:8 relocks after a loss, 16 signal detected by the latest pair, 17 LOS waiting for a signal | 0 |
| 2 | STATE | r | 3:0 sequencer state | 0 |
| 3 | ERROR_CODE | r | 3:0 error code | 0 |
| 4 | ERROR_COUNT | r | 31:0 checker errors, saturating | 0 |
| 5 | LOCK_TIME | r | 15:0 ticks of 1.024 µs from reset to the end of training | 0 |
| 6 | FREQ_COUNT | r | 15:0 latest ring count at the 1024-cycle scale (target 4096), the frequency checks' included | 0 |
| 7 | BAND | rw | 3:0 override value, 31 enable | 4, off |
| 8 | FINE | rw | 7:0 override value, 31 enable | 128, off |
| 9 | MUTE | rw | 0 override value, 31 enable | 0, off |
| 10 to 17 | TRIM_D0 to TRIM_E3 | rw | 7:0 signed override value, 31 enable | 0, off |
| 18 | CTLE1 | rw | 2:0 code | 0 |
| 19 | CTLE2 | rw | 2:0 code | 0 |
| 20 | DELAY | rw | 6:0 code | 64 |
| 21 | SCAN_CONTROL | rw | 0 start (pulse), 1 point mode | 0 |
| 22 | SCAN_STATUS | r | 0 busy, 1 done, 2 error, 5:4 error code, 11:8 end of reach (trim high, trim low, delay early, delay late) | 0 |
| 23 | SCAN_WORDS | rw | 15:0 words counted at each point | 256 |
| 24 | SCAN_POINT | rw | 8:0 signed offset from the monitor's trim in steps, 22:16 monitor delay code, for the point mode | 0, 64 |
| 25 | SCAN_TRIM_HIGH | r | edge, see below | 0 |
| 26 | SCAN_TRIM_LOW | r | edge | 0 |
| 27 | SCAN_DELAY_EARLY | r | edge | 0 |
| 28 | SCAN_DELAY_LATE | r | edge | 0 |
| 29 | SCAN_ERRORS_PREV0 | r | 20:0 bits of the last point measured on which the monitor differed from data slicer 0, after a monitor decision of 0 four UI earlier | 0 |
| 30 | SCAN_ERRORS_PREV1 | r | 20:0 the same after a decided 1 | 0 |
| 31 | EVENTS | r | 7:0 losses in LOCKED, 15:8 rail retrains, 23:16 signal losses, 31:24 trainings from FAILED on a new signal, all saturating and cleared by restart | 0 |
| 32 | TRIM_M | rw | 7:0 signed override of the monitor's calibrated trim, 31 enable | 0, off |
| 33 | DETECT_THRESHOLD | rw | 6:0 signal-detect threshold in trim steps, either side of the monitor's trim | 16 |

The CTLE and delay codes have no logic-driven value, so their registers are the codes themselves.
The logic keeps running under an override, and a released code returns to the logic's own value.
TRIM_M reads the monitor's trim on the port in [23:16], which the detect and the scan step from the
override value or the calibrated one. Against the map before the monitor, STATUS gained bits 16 and
17, EVENTS bits 16 to 31, and addresses 32 and 33 are new. SCAN_POINT, the edge registers and the
error counts now refer to the monitor, and scan error code 3 now means a failed signal-detect point
instead of a reference that could not be loaded.

## Margin scan

The scan finds the inner edges of the error-free region around the data slicers' point with the
monitor slicer, which samples beside data slicer 0. Voltage is stepped by adding an offset of s
trim steps to the monitor's calibrated trim, with the monitor's delay at the data delay code. Time
is stepped by moving the monitor's delay code away from the data delay code, with its trim at the
calibrated value. The data and edge slicers, the data delay code and the CDR are never moved, so the
scan runs on live traffic of any pattern (PRBS7, PRBS31 or payload), the checker and the lock
windows see no error of its making, and `locked` holds. The host starts the scan by writing 1 to
SCAN_CONTROL while the sequencer is in LOCKED, and polls SCAN_STATUS until busy falls.

**Comparison.** At each point the monitor's decision of each bit is compared with data slicer 0's
decision of the same bit (monitor word bit j against data word bit 4j), 8 bits a word, so the scan
needs no reference pattern. At the data slicers' point data slicer 0 sits at the middle of the eye,
and a bit on which the two differ is the monitor's error.

**Classes.** An error is counted by the monitor's own decision four UI earlier, its previous
decision. A slicer that remembers its last decision has its threshold moved so as to repeat it, so
each class has its own edge and their average is the edge of the slicer without memory. On the tt
model the two classes differ by a few steps in trim even though its hysteresis is negligible,
because the bit four UI earlier also shifts the eye through the residual ISI. The class is taken
from the monitor's decision and not from data slicer 0's, because the monitor's own decision sets
its threshold even when it was wrong. At the edge of a class the two agree.

**Walk.** At each point the codes are set, 8 words pass, and SCAN_WORDS words are counted. The
directions are walked in the order trim high, trim low, delay early and delay late, one step at a
time from the data slicers' point. The edge of a class is the last step at which it had no error. A
direction ends when both classes have seen errors, or at the last code in reach. The reach is:

- trim high, 127 less the monitor's trim, and trim low, -128 less it, so that the trim stays in
  range,
- delay early, down to code 0, and delay late, up to code 127.

A direction that ends at its reach with a class still error-free sets its end bit.

**Signal-detect points.** The scan owns the monitor, so the detect cannot run beside it. Before
every point and after the last one the scan returns the monitor to the detect setting and waits for
one detect pair (76 words). A pair without a signal ends the scan with code 3 and leaves the monitor
with the detect. The sequencer sees the same pair and goes to LOS (section Loss of lock), and the
lock windows stay live throughout, so a signal lost during a scan is seen by both. The lock window
often ends first (the scan_signal_loss case), and the scan then ends with code 1.

**Point mode.** Writing 3 to SCAN_CONTROL measures the one point in SCAN_POINT, a trim offset from
the monitor's trim and an absolute monitor delay code, between two detect points, and leaves its
counts in SCAN_ERRORS_PREV0 and SCAN_ERRORS_PREV1. The edge registers keep the result of the last
full scan. The training harness sweeps a grid this way.

**Edge registers.** Every edge is signed from the data slicers' point, negative for trim low and
delay early.

| Bits | Field |
|---|---|
| 9:0 | average of the two classes, signed, in half steps |
| 19:10 | edge after a 0, signed steps |
| 29:20 | edge after a 1, signed steps |
| 31 | the direction ended at its reach with a class error-free |

**Errors.** Each point takes SCAN_WORDS + 8 words and a detect pair of 76 words. An error leaves the
monitor with the detect.

| Error code | Cause |
|---|---|
| 1 | started outside LOCKED, or the sequencer left LOCKED during the scan (restart, loss, fine code near a rail) |
| 2 | SCAN_WORDS is 0, or the point lies outside the trim reach |
| 3 | signal lost: a signal-detect point of the scan found no signal |

Reset stops a running scan, clears every result, and puts the codes back to their reset values
with the rest of the logic. The host must hold DELAY, TRIM_M, SCAN_WORDS and SCAN_POINT steady while
the scan is busy, since the scan reads them as it goes.

**The scan before the monitor.** Up to the monitor the scan stepped all four data trims and the
data delay code, and counted errors against a PRBS reference of its own. The phase detector still
took the data slicers' bits, so the CDR's integrator had to skip every word that the scan found
wrong, the sequencer had to ignore lock windows during the scan, and at the far delay codes the edge
clocks still swept by up to 0.5 UI during a count. The integrator's skip and the sequencer's hold
are gone with the monitor.

## Benches

| Bench | Simulator | Checks |
|---|---|---|
| `tb/train.sv` | Verilator | training harness for `benches/rxbench/training.py`, prints the lock figures and the highest clk250 frequency of the run (`clk250_max_mhz`), writes the trace, and with `+scan=1` runs the margin scan after them |
| `tb/logic_tb.sv` | Verilator | one case a run, each with its own pass or fail line, and the owner of every code to the lane checked on every word |
| `tb/replay_tb.sv` | Icarus | the routed netlist on the kit's functional cell models, driven by the logic bench's activity record, with the registered outputs compared at every falling word clock and the record's window dumped for the power report |
| `tb/reset_tb.sv` | Icarus | every output bit and every flop in and after reset, and every register bit read over the bus, X or Z counted, with all inputs unknown in reset and random after it. A `demux_rst` still high 1 µs after reset with no clk250 counts as one more unknown bit |

**Reset test.** `tb/reset_flops.py` lists every flop of `rx_logic` from the RTL (Yosys `proc`, 1633
flop bits) into `build/logic/reset/flops.svh`, and the test checks all of them in reset and again
5 µs after it, beside the ports and the registers. An unpacked array is checked whole, because its
bit order after flattening is not known to the script. rst_n starts unknown and falls at 1 ps, before
any clock edge, because an asynchronous reset acts on its falling edge in simulation. With rst_n
held low from time zero by its declaration instead, 180 bits stayed unknown. In a scratch copy with
the reset value of `freq_acq`'s slope register made unknown, the test counted 32 unknown bits, and
the test before the flop list counted none.

`benches/logic.py` (the signoff bench `logic`) first runs the `measure` case, which reads the
model's ring at fine codes 64, 127 and 128 in every band through the overrides. It then moves the bench
reference, and the transmitter with it, so that the target sits where a case needs it relative to
the model's bands: halfway between two band middles for the worst first fine step, 0.5 % either
side of that point, 0.5 % below a band's middle code, 0.2 % above one, 25 ppm below code 127 of the
band whose middle code lies nearest 500 MHz, or 1 % below the middle of a folded table. For search_ss and search_ff it runs the `measure` case again on copies of the
parameter file whose ring tables, fine weights included, are scaled band by band in a geometric
series. The scaling puts band 0 at fine 0 and band 15 at fine 255 on the lowest and highest ring of
the corner, 298 and 772 MHz for ss and 313 and 881 MHz for ff. Before any case it reads the
parameter file's `ring_drift_ppm`, the least and greatest drift of a fixed code over supply and
temperature, and fails when the file has none. It prints `failures`, `listed_misses`, `cases`,
`reset_unknowns` and `reset_checked_bits` and lists every miss on stderr. A case that misses for a
known reason is listed in the bench with that reason and in the pending list (`make pending`), and
it is counted among the listed misses rather than the failures, unless a `$fatal` or an ownership
failure in it fails it. A case that a `$fatal` of
the model or of the testbench stops is a miss, listed with the file and line of the `$fatal` and its
message, and the cases after it still run. Any other crash and any unparsed line fail the bench.
Every error code of the sequencer has a case that drives it, which a unit test of `tests/` holds
against the codes in `rtl/sequencer.sv`.

| Case | Set-up | Passes when |
|---|---|---|
| lock_0, lock_p300, lock_m300 | target halfway between two band middles, transmitter 0, +300, -300 ppm | locked within 60 µs of reset, no slip after the gear change, no drop, ring within 150 ppm of the transmitter, fine code 16 to 239, error code 0, clk250 at most 270 MHz before lock |
| band_edge | target 0.5 % below a band's middle code | as above, the fine code 16 codes or more from either rail |
| carry_p300, carry_0, carry_m300 | reference 25 ppm below code 127 of the band nearest 500 MHz, transmitter +300, 0, -300 ppm, so that the CDR dithers on or beside the fine DAC's MSB carry, where the model's ring takes its fine-step phase gain | locked within 60 µs of reset, then 20 µs with no bit error, no drop and error code 0 |
| overshoot_p700, overshoot_m700 | reference at nominal, transmitter +700 and -700 ppm against it (the fine set's 400 ppm allowance plus the transmitter's 300) and half a UI off | as lock_0 |
| offset_rail | slicer data 2 offset by 400 mV | FAILED with code 5, never locked |
| cannot_reach | band bits 3 and 2 stuck at zero between logic and model | FAILED with code 3 |
| relock_step | transmitter phase steps by 0.5 UI at 70 µs | locked before, locked 10 µs after and 5 µs later, error code 0 |
| data_stop | transmitter holds its last bit from 70 µs | locked before, dropped within 5 µs, never in FAILED over the next 40 µs, the relock's code 6 in ERROR_CODE, one loss in EVENTS |
| data_gap | dq and eq held low for 5 µs from 70 µs | lock dropped, relocked in data mode within 20 µs and held 5 µs more, error code 0 |
| prbs7_errors, prbs31_errors | PRBS test mode, 10 bit errors on dq, then 7 from the generator in loopback | exactly 10, then exactly 7 errors counted |
| overrides | every code overridden after lock, then released | ports and read-back follow the overrides, released codes return to the logic's values |
| restart | CONTROL restart written after lock | lock drops at once with the front end muted, and training locks again with error code 0 |
| edge_late | edge word four bits late | FAILED with code 7, never locked |
| fine_fold | fine MSB at half weight between logic and model | FAILED with code 4 |
| payload_lock | checker switched to PRBS31 on PRBS7 data after training | `locked` holds for 20 µs, then drops in the PRBS test mode |
| scan_eye | transmitter +300 ppm, scan after lock | every class edge within 2 codes of the model's own eye at the monitor, no end of reach, no drop or relock, no checker error during the scan, the monitor back at its detect setting, and the scan checks below |
| scan_reset | reset during the delay-late direction | the monitor's delay moved and the data codes not, all codes at their reset values in reset and after it, scan results cleared, locked again with error code 0 |
| scan_point | transmitter -300 ppm, point mode | no error at the data slicers' point, every one counted after a decided 0 at the top of the monitor's trim reach (1024 to 1040 in 2048 bits of PRBS7), the point's codes on the monitor alone, a point out of reach refused with code 2 |
| scan_prbs31 | PRBS test mode on PRBS31, point mode | no error at the data slicers' point, 924 to 1124 of 2048 bits counted at the top of the trim reach, all after a decided 0, `locked` high and no checker error throughout |
| scan_hysteresis | as scan_eye, on a copy of the parameter file with `slicer_hysteresis_v` at 8 mV | as scan_eye |
| scan_payload | trained on PRBS7, then the transmitter switched to payload (bytes of a linear congruential generator) | as scan_eye, with the checker out of sync and its errors not counted |
| scan_detect_fail | DETECT_THRESHOLD written to 127 steps at the fifth point of a full scan, beyond the eye while the data and the lock windows stay good, then back to 16 | the scan ended by its next detect point with code 3, the lane in LOS with error code 12, the monitor at its detect setting, the scan checks below, then locked within 60 µs of the threshold's return with one loss and one signal loss |
| scan_signal_loss | the model's transmitter silent from 150 µs for 100 µs, in the trim-high direction of a full scan | the scan busy at the silence and ended by it with code 3 or 1, 5 µs later LOS with STATUS bit 17 set and bit 16 clear, error code 12, one signal loss in EVENTS, the monitor at its detect setting, and the scan checks below |
| restart_band, restart_fine | reference at nominal, restart after lock, then a second restart 1 µs into a band-search count (restart_band) or 6 µs into the fine set's 1024-cycle count (restart_fine) | locked within 60 µs of the last restart, error code 0, the band of the clean start from reset, and its fine-set code and locked fine code within 2 codes |
| restart_high, restart_low | target 0.5 % below and above halfway between two band middles, so high in the lower band and low in the upper one, restart after lock | as restart_band |
| restart_window_end | reference at nominal, restart after lock, then 17 restarts during the training's band search above band 4, each written 0 to 16 ref cycles after its count has 8 cycles left | at least one closing count's answer arrives after the restart's request, no count taken that was measured at other codes than those of its request, then as restart_band |
| signal_loss | the model's transmitter silent from 50 µs for 100 µs, the slicers deciding on their own noise at the calibrated trims | locked before, 5 µs into the silence in LOS with error code 12 and STATUS bit 17 set, no relock or training until the data returns, then locked within 60 µs of the return with the edge word aligned, the checker in sync with 64 clean words, STATUS bit 16 set and bit 17 clear, one loss and one signal loss in EVENTS |
| powerup_no_signal | the model's transmitter silent from time zero for 100 µs | in FAILED and never locked when the data appears, then locked within 60 µs of it after a second fine set with no host write but the CTLE codes, the checker in sync, one retry in EVENTS |
| loss_ring_step | the model's transmitter silent from 50 µs for 3 µs, the model's ring stepped by 6 % during it toward the rail nearer the lock code, so that no fine code of the held band reaches the transmitter | locked before, not locked and not in FAILED when the data returns, no relock before the return and at least one after it, then locked within 100 µs of the return only after a new training (a second fine set), with the edge word aligned, the checker in sync with 64 clean words and no error counted in the 5 µs after lock, one loss and no rail retrain in EVENTS, no check counted at another band than that of its request, code 11 in ERROR_CODE |
| loss_ring_slow | as loss_ring_step, with the ring 20 % slower | as loss_ring_step, with any code |
| locked_ring_step | the model's ring stepped by 6 % at 70 µs toward the rail nearer the lock code, the data going on | no drop before the step, then a drop, and locked within 100 µs of it as in loss_ring_step |
| fine_drift | target halfway between two band middles, the model's ring drifting 30 ppm/µs from 2 µs after lock toward the nearer rail (slower from a lock code of 128 or more, faster below) until the lane leaves LOCKED | code 10 and a new training when the fine code nears that rail, one drop, locked again within 60 µs in another band with the edge word aligned, STATUS bit 7, one rail retrain and no loss in EVENTS, no band change while locked |
| supply_temp_drift, supply_temp_drift_down | the model's ring held from reset at the least (greatest) end of `ring_drift_ppm`, the target 0.5 % above (below) halfway between two band middles on that ring, so that the lane locks low (high) in a band, then from 2 µs after lock the ring drifting at 50 ppm/µs to the other end and held there for 20 µs | locked within 60 µs with error code 0, then on every word to the end in LOCKED with `locked` high and the checker in sync, no error counted, no drop, relock, loss or rail retrain, STATUS bits 5 and 7 clear, no band change, and the fine code never at 0 or 255 |
| no_reference | the reference stops 0.5 µs after time zero, before the first tick | FAILED with code 1, never locked |
| band_timeout | the counter's answer forced low in `freq_acq`, as a failed crossing | FAILED with code 2 |
| track_timeout | the transmitter sends 32 ones and 32 zeros, one transition a word | FAILED with code 8, never locked |
| prbs_timeout | the transmitter sends payload from reset | FAILED with code 9, never locked |
| offset_spread | slicer offsets 40, -35, 22, -8, 3, -40, 31, -17 and -26 mV (data 0 to 3, edge 0 to 3, monitor) | every trim within one trim step of the one that cancels its offset, locked within 60 µs, error code 0 |
| search_ss, search_ff | ring tables of the ss and ff corners, target 0.2 % above a band's middle code, so that the search counts a whole band step above it | as lock_0 |

The restart cases run away from halfway between two band middles, because there the pick between
the two bands depends on a count's last bit, and either band is right. fine_drift stops the drift
when the lane leaves LOCKED, since a true temperature ramp is some four orders slower than this one
and would not move the ring during a training.

The supply_temp_drift cases use the places of restart_low and restart_high for the same reason, on
the ring at its starting end. A ring that speeds up walks the fine code down, so that case locks low
in a band, and the one that slows down locks high in a band. The lock code thus starts about as
close to the rail that the drift runs toward as the search leaves it. The ring crosses its whole
span at 50 ppm/µs. Row ring_drift_supply of the blocks bench holds the supply's share of the span to
0.5 % for 10 % of supply, so a supply ramp of 5 % in 100 µs moves the regulated ring by at most
25 ppm/µs, and temperature moves it far slower. Each
case line prints the span (`drift_span_ppm`), the rate (`drift_ppm_per_us`), the fine code at lock
and at the end, its least distance to either rail (`rail_distance`) and the errors counted after
lock (`errors_after_lock`). A case runs the span's length at that rate plus about 60 µs of lane from reset.

restart_window_end aims at the race that the count tags guard. A count's answer toggles three ref
cycles after its gate falls, and a new request reaches the ref domain a word clock and two ref
flops after it is made. An answer that toggles before the request arrives carries the old tag. On
the typical parameters this happened at offsets 6 to 11 of the 17, and at 6 to 10 on the set
refitted after the ring's start load was balanced. A stale count taken in this race
is harmless to the training, because the sequencer's own start 1 to 2 µs after a host restart
begins the band search again. The case therefore checks every count the search takes against the
codes at which its window was counted, since the lane's codes alone would not show a missing tag
check.

The loss cases step the ring as a 1 µs ramp of the model's drift, 1 µs into the silence. The data
returns at 53 µs, before the first relock at about 54.4 µs, so that the relock meets the moved
ring. locked_ring_step makes the same ramp at 70 µs with the data on.

**Scan checks.** Every scan case follows the CDR's phase error (`phase_error_ui` of the model) at
every clk250 edge of every scan point and prints its largest magnitude, which must stay within the
tracking band of 0.2 UI. In scan_eye the phase error reached 0.12 UI over 1024 words of lock before
the scan, so the band leaves 0.08 UI to that and lies far inside the 0.5 UI by which the scan before
the monitor dragged the clocks. The band is judged on the points before the transmitter falls silent,
since a silent line gives the phase detector nothing to track (scan_signal_loss, note "Tracking band
of a scan that the silence ends"). The cases print that figure as `live_phase_error_max_ui`, the
largest error over every point as `phase_error_max_ui`, and the largest error of each point in the
order walked as `point_phase_error_ui`. The case also fails if a data or edge trim, the data delay
code, the band or the CDR's gear changed while the scan was busy in LOCKED.

**Code ownership.** Each of the 16 codes to the lane (band, fine, the eight trims, mute, delay, the
two CTLE codes and the monitor's trim and delay) has one owner at a time. The host owns the delay
and CTLE codes in every state and can take the band, fine, mute and the eight data and edge trims
through their overrides. The monitor's delay follows the host's data delay and its trim the detect,
except while the calibration mutes the front end (the calibration's, or the host's override value)
and while the margin scan is busy outside its signal-detect points, when both are the scan's. The
detect may move the monitor's trim in any state. Otherwise the sequencer's state gives the owner as
below, and an owner may move its code only in the states marked "moves". The table follows the
sections Training, Loss of lock, Signal detect and Margin scan above.

| State | Band | Fine | Trims and mute | Monitor's codes while the scan is busy |
|---|---|---|---|---|
| RESET | search | fine set | calibration | |
| BAND | search, moves | fine set, moves | calibration | |
| FINE | search | fine set, moves | calibration, moves | |
| ACQUIRE, TRACK, PRBS_SYNC, FREQ_CHECK | search | CDR, moves | calibration | |
| LOCKED | search | CDR, moves | calibration | scan, moves |
| FAILED | search | fine set | calibration | |
| LOS | search | CDR | calibration | |

A code has no owner in any other state. In any state a host restart returns the band to 4 and the
fine code to 128 and turns mute on, through the search and the calibration, and reset sets every
code to its reset value. In every case `tb/logic_tb.sv` compares each code with the word before at
every falling word clock and judges a change a word late, against these rules:

- The new code must be that of the owner in the state of the word that loaded it.
- If the owner is the one of the word before, it must be free to move the code in the state of that
  word, in which its own output moved. The CDR's last step before LOS is therefore one of LOCKED.
- If the owner changed with the state, the new code must be one that the new owner keeps on the next
  word. A code that the new owner replaces a word later was never its own.
- The host takes and returns codes in any state, and the scan returns them in any state.

A case with a failed check fails, whatever its own checks gave, and its line ends with
`ownership_checks` (one a code a word), `ownership_failures` and the first failure. The bench sums
both on stderr after the cases.

The table was compared with `rtl/sequencer.sv` and `rtl/rx_logic.sv`. They differed at the two
hand-overs of the fine code between the fine set and the CDR, where the lane got a stale code for one
word, and the RTL was changed to match the table (note "Fine code at its hand-overs"). Nothing in
the RTL stops `freq_acq` or `offset_cal` in FAILED, but no case showed either of them moving a code
there.

`python3 benches/logic.py` at 571f6dc made 3 997 868 checks in its 40 cases with no failure. Run side
by side with the bench of dcac88a, which has no ownership check, it took 59.1 s of CPU against
59.3 s. Two scratch copies of this design with an owner broken, each run by the same command in the
copy, showed that the cases see it:

- With `in_loop` also set in FINE and the CDR running from the start of FINE, so that the CDR moved
  the fine code during the calibration, 38 cases missed, each first on the fine code in FINE, which
  was not the fine set's. offset_rail missed on that alone. no_reference and band_timeout, which
  never reach FINE, passed.
- With a restart starting the calibration at once instead of only muting the front end, the six
  restart cases missed on the trims that the calibration moved in RESET, and passed every other
  check. The other 34 cases passed.

With the planted fault `tests/faults/cdr_pd_swapped.patch` applied, the bench missed 32 of its 40
cases, every case that needs lock, with no ownership failure.

**Model eye for scan_eye.** Before the scan, the bench reads the monitor's input from the model for
1024 words at the data delay code, without the slicer noise. Each sample is classed by the monitor's
previous decision like the scan's bits. The voltage edge of a class is the last trim step that every
sample clears, from the smallest distance between a sample and the monitor's threshold. The time
edge is found by evaluating the model's slicer input at the sampling instants that the other
monitor delay codes would give (the delay table of the parameter file), with the monitor's trim
calibrated.
The tolerance of 2 codes is one step for the slicer noise of 1 mV rms (0.45 trim steps), which moves
the first error by about a step, and one for the scan's 256-word windows, which see other aggressor
patterns than the 1024 words of the measurement. A swapped class in trim, a wrong sign or a step of
the wrong size shows as 3 codes or more.

### Training harness scan

With `+scan=1` the harness writes SCAN_WORDS, starts the scan over the bus once locked, and polls
until it ends, with a limit of 1024 points. After the lock figures it prints:

| Figure | Meaning |
|---|---|
| scan_done | 1 when the scan ended |
| scan_error | error code, 0 when the scan succeeded |
| scan_words | words counted at each point |
| scan_delay_code | data delay code, which the scan never changes |
| scan_trim_high, scan_trim_low | average of the two classes, signed monitor trim steps from the monitor's calibrated trim, may be a half |
| scan_trim_high_prev0, scan_trim_high_prev1, scan_trim_low_prev0, scan_trim_low_prev1 | the class edges |
| scan_delay_early, scan_delay_late | average of the two classes, signed monitor delay codes from the data delay code |
| scan_us | simulated time of the scan |
| scan_phase_error_max_ui | largest magnitude of the model's CDR phase error while the scan was busy |
| scan_codes_moved | 1 if a data or edge trim, the data delay code, the band or the CDR's gear changed while the scan was busy, else 0 |

The lock figures include `trim_m`, the monitor's calibrated trim (or its override), and
`monitor_delay`, the monitor's delay code at the end of training.

`+scan_words=N` sets the words a point (256 by default). `+scan_grid=FILE` implies `+scan` and then
measures every point of a grid in point mode, in steps of `+grid_trim_step=N` and
`+grid_delay_step=N` (4 and 4 by default) from the data slicers' point over the whole reach of the
monitor's codes.
It writes FILE as CSV with the header `trim_offset,delay_code,words,errors_prev0,errors_prev1`, and
stops with a fatal error on a point that the scan does not measure. Without `+scan` the output is
the lock figures alone.

## Results on the model

The figures below come from the logic bench and the training harness at commit 3f76097 on branch
h-logic13, on the fitted typical set `model/params_tt.txt` (CTLE 6 and 0) with the seeds at their
defaults. After the rebase onto main the logic bench passed all 36 cases again at 3f6decf, with the
same logic, model and benches, and at b12abf3 with the reset test that checks every flop. The clk250
ceilings and the flow come from later commits, named where they are given.

The latest whole run is the `.ci/run` of 996cd28, on the typical set refitted after the ring's start
load was balanced. Its logic bench ran all 40 cases with no failed check, and its `blocks` bench
trained the lane in at most 38.5, 38.3 and 36.0 µs at tt, ss and ff, in bands 9, 9 and 8, with
clk250 at most 251.7, 262.6 and 252.5 MHz.

`build/logic/train/Vtrain +params=model/params_tt.txt +ctle1=6 +ctle2=0 +tx_seed=1 +limit_us=100`, at
+300 and -300 ppm and the reference phase at 0, 4, 8 and 12 ns (the cases of the training module),
locked in every run, between 36.07 and 38.13 µs against the 60 µs limit. The two runs at 38.13 µs
(-300 ppm, 0 and 4 ns) needed one window more after the fine set (note "CDR integrator stuck
at a code boundary").

The same eight runs at every corner, through `training.train` of `benches/rxbench/training.py` at
commit cba93a8 on the fitted parameters of the CI run of b7690df and its CTLE and delay codes, gave
the figures below. The blocks bench itself was not run on this logic. The clk250 ceiling was the same
in all eight runs of a corner, since it is reached while the search counts the band above the
target, before the transmitter's offset or the reference phase play a part.

| Corner | CTLE, delay | Lock, worst of 8 (µs) | Failed runs | Band | training_clk250_max_mhz |
|---|---|---|---|---|---|
| tt | 6 and 0, 65 | 38.13 | 0 | 8 | 256.5 |
| ss | 4 and 0, 63 | 36.19 | 0 | 8 | 254.6 |
| ff | 7 and 3, 59 | 35.66 | 0 | 6 | 258.2 |

The jitter-tolerance estimate (`jtol.run` on the same parameters with the noise and jitter budgets
that the CI run of b7690df printed) gave 0.609, 0.578 and 0.609 UIpp at 1 MHz at tt, ss and ff, with
no bit error in the compared runs, against 0.547, 0.500 and 0.547 UIpp in that CI run.

`python3 benches/logic.py` passed all 36 cases:

| Case | Result |
|---|---|
| lock_0 | locked at 36.17 µs, band 8, fine 46, no slip, ring -14 ppm from the transmitter, fine set -115 ppm, clk250 at most 257.5 MHz |
| lock_p300 | locked at 36.17 µs, fine 49, no slip, +8 ppm, fine set -415 ppm, 257.5 MHz |
| lock_m300 | locked at 38.23 µs, fine 46, no slip, -7 ppm, fine set +185 ppm, 257.5 MHz |
| band_edge | locked at 33.31 µs, fine 115, fine set +135 ppm, 251.3 MHz |
| overshoot_p700 | locked at 38.13 µs, fine 59, no slip, fine set -757 ppm, 256.5 MHz |
| overshoot_m700 | locked at 40.18 µs, fine 54, no slip, fine set +643 ppm, 256.5 MHz |
| offset_rail | code 5 at 13.0 µs |
| cannot_reach | code 3 at 51.4 µs, band 15, fine 255 |
| relock_step | locked at 36.08 µs, held through the step with no relock |
| data_stop | lock dropped after the stop, the relock ended with code 6, and at 110.1 µs the lane was in the fine set of a new training, one loss and one relock counted |
| data_gap | lock dropped in the gap, relocked at 79.1 µs (4.1 µs after the gap), error code 0 |
| prbs7_errors, prbs31_errors | 10 of 10 and 7 of 7 |
| overrides | pass |
| restart | locked again 36.8 µs after the restart, LOCK_TIME read 36 ticks |
| edge_late | code 7 at 36.1 µs |
| fine_fold | code 4 at 13.9 µs |
| payload_lock | no drop in data mode, dropped in the test mode |
| restart_band | band 8, fine-set code 57 and fine code 57 both from reset and after the restarts, the second restart at 44.6 µs, locked 36.5 µs after it |
| restart_fine | the same codes, the second restart at 61.7 µs, locked 35.9 µs after it |
| restart_high | band 7, fine-set code 198 from reset and 199 after the restart, fine code 198 both times, locked 37.0 µs after the restart |
| restart_low | band 8, fine-set code and fine code 60 both times, locked 36.9 µs after the restart |
| signal_loss | locked 31.4 µs after the data returned, edge word aligned, checker in sync with 127 clean words, one loss and three relocks counted, code 7 left by the last failed attempt |
| fine_drift | code 10 at 537.2 µs with the ring 14 968 ppm faster than at lock, locked again 34.0 µs later in band 7 at fine 171, no loss, no band change while locked |
| no_reference | code 1 at 81.9 µs, 4096 word clocks at band 4 |
| band_timeout | code 2 at 18.7 µs |
| track_timeout | code 8 at 43.3 µs |
| prbs_timeout | code 9 at 44.3 µs |
| offset_spread | trims -18, 16, -10, 3, -1, 18, -14 and 8 against ideals of -18.1, 15.9, -10.0, 3.6, -1.4, 18.1, -14.0 and 7.7, at worst 0.63 steps |
| search_ss | locked at 35.88 µs in band 8 at fine 135, clk250 at most 264.2 MHz |
| search_ff | locked at 36.64 µs in band 6 at fine 134, clk250 at most 265.4 MHz |
| reset test | 0 unknown of 2363 bits, and at b12abf3, with every flop checked, 0 of 5741 |

The fine-set figure is the ring at the fine set's last code against the transmitter. Without the
transmitter's offset, the fine set left the ring between 177 ppm below and 135 ppm above its target
in these runs, inside the 400 ppm that the acquisition gear is sized for.

Two scratch copies of this design showed that the new cases see the failures they were written for.
With the old window handling put back into `freq_acq` (a request inside a window only reloads its
length, and answers carry no tag), restart, restart_band, restart_fine, restart_high and restart_low
all failed. The merged first count put band 4 above the target, the search stepped down to band 3,
and training ended with code 3. With the planted fault `tests/faults/cdr_pd_swapped.patch` applied,
the bench failed 28 of its 36 cases, every case that needs lock.

Earlier scratch copies of the design before the review of the built lane showed the same for the
older cases. With the plan from before the first design review (an acquisition step of 10 codes,
about 0.1 UI, and the fine set ending on its 256-cycle count), the bench failed overshoot_p700
alone, since the fine set left 1066 ppm and the loop slipped one cycle after the gear change. With
the band pick forced to the lower band, band_edge failed with the fine code at 255 and code 3 (and
fine_fold, whose target placement assumes the nearer band).

The cases restart_window_end, loss_ring_step and loss_ring_slow came later.
`signoff sim signoff/lane.toml logic` on the committed typical set then ran 39 cases and missed
loss_ring_step alone, the other 36 with the same figures as before the new cases.

| Case | Result |
|---|---|
| restart_window_end | 17 restarts timed, the answer after the request at offsets 6 to 11, each of those 6 dropped, no count from other codes, band 8, fine-set code 85 and fine code 84 as from reset, locked 35.1 µs after the last restart |
| loss_ring_step | miss: the relock on the held codes of band 8 reached LOCKED 5.5 µs after the data returned with the ring 6 % fast, the checker out of sync and no new training (note "False lock on a relock after the ring has moved"), until the frequency check below |
| loss_ring_slow | the relock ended with code 8, and a new training locked 53.6 µs after the data returned in band 11 at fine 201, checker in sync with 127 clean words, no error counted after lock |

Two scratch copies checked that the new cases see their part missing, each with the whole bench run
by `python3 benches/logic.py` in the copy:

- With the tag check taken out of `freq_acq`, so that every answer is taken, restart_window_end
  failed with 6 counts taken from the windows of earlier codes. The lane still trained to band 8 and
  fine 84, as from reset.
- With LOS reduced to relocks, loss_ring_slow failed after 8 relocks and no lock within 100 µs of the
  data's return. signal_loss, data_stop and data_gap still passed, since they need no new training.

loss_ring_step failed in both copies, as it did on the design then, and every other case passed.

The frequency check and the locked_ring_step case came next, on the typical set as refitted since.
`signoff sim signoff/lane.toml logic` ran all 40 cases and missed none. On a copy of the tree from
just before the check, the same command on the same parameter set ran 39 cases and missed
loss_ring_step alone. Every case that locks from reset locked at the same time in both runs, from
35.90 µs (search_ss) to 38.54 µs (overshoot_m700) and 36.49 µs in most. Only these cases moved:

| Case | Without the check | With it |
|---|---|---|
| data_gap | relocked at 79.5 µs | relocked at 87.9 µs, 12.9 µs after the gap |
| signal_loss | locked 32.7 µs after the data returned | 41.1 µs |
| loss_ring_step | miss, LOCKED 3.8 µs after the data returned, checker out of sync | the relock's count of 4342 ended in code 11, and a new training locked 57.1 µs after the data returned with a count of 4096, checker in sync with 127 clean words |
| loss_ring_slow | the relock ended in code 8, locked 52.1 µs after the data returned | as before, 60.5 µs |
| fine_drift | locked again 34.5 µs after the rail retrain | 43.1 µs |
| locked_ring_step | not in the bench | the count in LOCKED across the step read 4332, a loss 8.6 µs after the step, the relock's count of 4340 ended in code 11, and a new training locked 57.6 µs after the loss |

A first version counted over 1024 ref cycles. It passed loss_ring_step with counts of 4341 and 4096,
but data_gap missed, because its relock was not locked 20 µs after the gap began, nor 5 µs later.

Two scratch copies showed that the cases see the check missing, each with the whole bench run by
`python3 benches/logic.py` in the copy:

- With FREQ_CHECK passing straight to LOCKED, loss_ring_step missed as before the check, and so did
  locked_ring_step, whose relock locked falsely 6.4 µs after the loss. The other 38 cases passed.
- With the loss on a count in LOCKED also taken out, locked_ring_step stayed locked for 100 µs after
  the step, every count reading 4332 to 4342, and loss_ring_step missed as in the first copy. The
  other 38 cases passed.

The supply_temp_drift cases came next. The committed typical set has no `ring_drift_ppm` yet, so
`python3 benches/logic.py --no-build --params COPY` at 085f7f6 ran on two copies of
`model/params_tt.txt` with one line added, `ring_drift_ppm -15000 15000` and `ring_drift_ppm -4000
4000`. Both runs ran 42 cases and missed the two drift cases alone. The other 40 case lines were the
same, figure for figure, as those of the bench of 1849e6d on the committed set, run side
by side with it (71.2 s of CPU for 40 cases against 79.3 s for 42 on the 4000 ppm copy). Both drift
cases lost lock during the ramp (note "Supply and temperature drift faster than the tracking loop").

| Case | ±15000 ppm, 300 ppm/µs | ±4000 ppm, 80 ppm/µs |
|---|---|---|
| supply_temp_drift | locked at 37.53 µs at fine 61, one loss, two relocks, 11301 errors, code 8 | locked at 37.09 µs at fine 62, four losses and relocks, 690 errors, fine 38 at the end, 36 codes from a rail at the closest |
| supply_temp_drift_down | locked at 36.69 µs at fine 197, one loss, two relocks, 10866 errors, code 8 | locked at 37.09 µs at fine 198, five losses and relocks, 683 errors, fine 221 at the end, 29 codes from a rail at the closest |

Those runs drifted the whole span in 100 µs, on the ring's earlier fine step of about 360 ppm. The
cases now drift at a stated 50 ppm/µs, and the typical set refitted on the ring's regulated rail
(ring_drift_ppm −1986 7661, a fine step of about 520 ppm) passed both in the logic bench of the
`.ci/run` of 622d80f, with the lane in LOCKED on every word, no error and no retrain:

| Case | Lock (µs) | Fine code at lock, at the end | Closest to a rail (codes) | Errors after lock | End of the case (µs) |
|---|---|---|---|---|---|
| supply_temp_drift | 36.43, band 11 | 78, 61 | 58 | 0 | 251.6 |
| supply_temp_drift_down | 36.28, band 10 | 180, 202 | 53 | 0 | 251.3 |

On a scratch copy of the tree with the tracking integrator cut (`TRACK_KI` 0 in `rtl/cdr.sv`), run
once through the whole bench on the committed typical set, both drift cases missed (6317 and 5399
errors after lock, 3 and 6 losses), beside 11 other cases that the cut broke.

### Margin scan on the model

The runs of this section scanned the data slicers themselves, the design before the monitor
(section Margin scan). They use the fitted typical set `model/params_tt.txt` (CTLE 6 and 0) with the seeds at their
defaults. `make scan-tt` runs the training harness with `+scan_grid`. The walk of the table below
comes from the training harness with `+scan=1` at commit 3f76097. It took 579 µs of simulated time
at 256 words a point.

| Direction | After a 0 | After a 1 | Average |
|---|---|---|---|
| Trim high (steps) | 28 | 34 | 31.0 |
| Trim low (steps) | -32 | -29 | -30.5 |
| Delay early (codes) | | | -31.0 |
| Delay late (codes) | | | 32.0 |

With 2.2 mV a trim step and the delay table of the parameter set, the error-free region reaches
about 68 mV up and 67 mV down, 0.40 UI early and 0.41 UI late of the trained point. The harness
prints the class edges of the trims only.

The grid was not run again after the code registers and the CDR's sigma-delta. On the design before
them, the grid of 2016 points, in steps of 4 over trim offsets -124 to 124 and delay codes 0 to 124,
took 339 s of CPU, and 184 of its points were error-free. It agreed with the walk of that design
(trim edges 29 and 34 up, -30 and -28 down, delay edges -32 and 32): at the trained delay its
error-free trim offsets ran from -28 to 28, and at the calibrated trims its error-free delay codes
ran from 32 to 96.

The scan cases of the logic bench at commit 3f76097 read:

| Case | Result |
|---|---|
| scan_eye | scan 568 µs, class edges against the eye: high 29, 33 (eye 29, 34), low -32, -29 (-32, -29), early -31, -31 (-30, -30), late 31, 31 (30, 31), largest difference 1 |
| scan_reset | codes at reset values, results cleared, locked again 36.1 µs after the reset |
| scan_point | 0 and 0 errors at the trained point, 4128 and 0 at trim offset 127 |
| scan_prbs31 | 0 errors at the trained point, 4083 of 8192 bits at trim offset 127 |
| scan_hysteresis | scan 609 µs, high 25, 37 (eye 25, 37), low -36, -25 (-35, -25), early -29, -30 (-29, -29), late 29, 29 (30, 29), largest difference 1 |

With 8 mV of hysteresis the trim classes spread by 12 and 11 steps, while their averages (31.0 and
-30.5) equal those of scan_eye.

Four more runs of the scan_eye case of `build/logic/tb/Vlogic_tb`, built at commit 3f6decf,
passed, each with a largest difference of 1 code. Three ran with `+noise_seed=2`, 3 and 4 at
+300 ppm, and one at -300 ppm with `+tx_phase_ui=0.5` and `+ref_phase_ps=5000`, the other plusargs
as in the logic bench. Before the integrator skipped the scan's error words, the grid lost lock at
trim offset -60 and delay code 16, the fifth point of that row outside the eye.

### Monitor slicer on the model

The figures below come from `python3 benches/logic.py --params /work/scratch-model/params_tt_9.txt`
at commit 0dfdae3, the monitor logic merged with the model's monitor slicer. The parameter file is a
copy of the typical set with a ninth slicer offset for the monitor (the same as the other eight),
CTLE 5 and 0, until `model/params_tt.txt` is fitted again with nine offsets. The bench ran 46 cases
and missed one, scan_payload, with 7 052 288 ownership checks and no ownership failure, and the
reset test found 0 unknown bits of 5913. It took 102 s of CPU with the binaries already built. Every
case that the monitor does not concern passed.

| Case | Result |
|---|---|
| scan_eye | scan 720 µs over 131 points, class edges against the eye at the monitor: high 26, 31 (eye 27, 30), low -29, -28 (-28, -28), early -32, -34 (-34, -34), late 31, 33 (32, 32), largest difference 2, phase error at most 0.123 UI during the points against 0.116 UI in lock before the scan, no checker error |
| scan_hysteresis | scan 732 µs, high 24, 32 (eye 23, 32), low -34, -25 (-32, -25), early -32, -32 (-31, -30), late 31, 30 (30, 28), largest difference 2, phase error at most 0.134 UI |
| scan_payload | miss: scan 705 µs with no error, phase error at most 0.128 UI and no data code moved, but the late edge after a 1 read 34 against an eye of 30, a difference of 4 (note "Scan on payload against an eye of other words") |
| scan_reset | the monitor's delay moved and the data codes held, codes at reset values, results cleared, locked again 38.6 µs after the reset |
| scan_point | 0 and 0 errors at the data slicers' point, 1033 and 0 at trim offset 127 |
| scan_prbs31 | 0 errors at the data slicers' point, 1004 of 2048 bits at trim offset 127, all after a decided 0, no checker error and no drop |
| scan_detect_fail | the scan ended with code 3 after 5 points, LOS with code 12, locked again 16.7 µs after the threshold returned |
| scan_signal_loss | the lock window ended the scan with code 1, 1.3 µs into the silence, after 21 points, then LOS waiting for a signal with code 12 and one signal loss |
| signal_loss | code 12 and LOS waiting 5 µs into the silence, no attempt in the silence, locked 15.9 µs after the data returned, one loss and one signal loss |
| powerup_no_signal | the first training failed on noise with code 7, and the lane locked 35.8 µs after the data appeared, with one retry and no host write |
| data_gap | relocked 13.0 µs after the gap with error code 0 (note "Signal detect on the crossings after a loss") |
| offset_spread | nine trims at worst 0.48 steps from the ones that cancel the offsets, the monitor's 11 against 10.8 |

Three scratch copies of 0dfdae3, each run through the whole bench by the same command in the
copy, showed that the new cases see their parts missing. Each missed scan_payload as above.

- With LOS deaf to the detect, as before the monitor, signal_loss missed with 4 attempts in the
  silence and no code 12, and scan_signal_loss missed in ACQUIRE with no signal loss counted.
- With FAILED never retrying, powerup_no_signal missed, never locked after the data appeared.
- With the scan deaf to a failed detect point, scan_detect_fail missed, the scan ended by the
  sequencer's loss with code 1 instead of its own 3.

Each scan point now takes a signal-detect pair of 76 words beside its 264, so a whole scan took 720
µs against 568 µs for the scan of the data slicers at commit 3f76097. The training harness at commit
82fa8a7 with `+scan=1` on the same parameter file (`build/logic/train/Vtrain +params=... +ctle1=5
+ctle2=0 +tx_seed=1 +limit_us=100 +scan=1`) locked at 36.60 µs with `trim_m` 0 and `monitor_delay`
64, and its scan gave trim edges 28.5 and -28.0, delay edges -34.5 and 32.5, 715 µs of scan, a phase
error of at most 0.123 UI and `scan_codes_moved` 0, in 8.7 s of CPU.

On `model/params_tt.txt` as refitted with nine slicer offsets (commit c08e2aa), `python3
benches/logic.py` at commit b2cf695 ran 46 cases with no failure and two listed misses, 7 052 288
ownership checks without a failure, and 0 unknown bits of 5913 in the reset test, in 96 s of CPU.
The other 41 cases passed.

| Case | Result |
|---|---|
| scan_eye | class edges against the eye: high 26, 31 (eye 26, 30), low -30, -28 (-29, -27), early -34, -34 (-33, -34), late 32, 33 (31, 32), largest difference 1, phase error at most 0.1249 UI |
| scan_hysteresis | listed miss: high 23, 33 (eye 23, 32), low -32, -24 (-32, -25), early -33, -33 (-31, -30), late 30, 29 (30, 28), largest difference 3, phase error at most 0.1266 UI (note "Scan with hysteresis against an eye of four times the words") |
| scan_payload | listed miss: late edge after a 1 at 33 against an eye of 30, largest difference 3, phase error at most 0.1262 UI |
| scan_prbs31 | 0 errors at the data slicers' point, 1004 of 2048 bits at trim offset 127 |
| scan_signal_loss | the lock window ended the scan with code 1, 1.306 µs into the silence, after 21 points, phase error at most 0.1130 UI before the silence and 0.2317 UI over every point (note "Tracking band of a scan that the silence ends") |

scan_prbs31 measures single points and makes no comparison with the eye, so it has no largest
difference. No full scan on PRBS31 was run against the eye.

## Synthesis

`make logic` synthesises `rx_logic` with Yosys (read_slang) for sky130_fd_sc_hd at tt, 1.8 V, 25 °C,
into `build/logic/synth/`. The script asserts that no latch is left before mapping and that no
generic cell is left after it, and runs `check -assert`.

| Figure | Before this change (eb8100f) | At 3f76097 |
|---|---|---|
| Cells | 8962 | 10 597 |
| Flip-flops | 1363 (1308 dfrtp, 55 dfstp) | 1609 (1541 dfrtp, 68 dfstp) |
| Area | 82 279 µm² | 96 539 µm² |
| Latches | 0 | 0 |

The change added 1635 cells and 14 260 µm². Of its 246 flip-flops, 90 are the registers of the
codes to the lane, 114 hold the offset calibration's search results and their counts of ones for
the rounding votes, and the rest are the tags of `freq_acq`, the sequencer's loss and rail counters
and the CDR's sigma-delta. Most of the other cells are the rounding adders of the eight trims and
the fifteen limits of the band search.

The margin scan added 2333 cells and 19 561 µm² to the 6602 cells and 62 810 µm² of the logic
without it. Most of it is in the 231 new flip-flops, the two population counts of the 32-bit error
word with their 21-bit sums, the scan's own PRBS reference and the signed edge fields of the read
mux.

The state decodes that the sequencer now gives the rest of the logic (`in_loop` and
`in_locked_state`) left every flop as it was. The same synthesis on the sorted file list of the flow
gave 10 594 cells and 96 429 µm² against 10 597 cells and 96 539 µm² with the decodes made from
state numbers in `rx_logic`, and Yosys's `equiv_make`, `equiv_simple` and `equiv_induct` proved the
two RTL versions equivalent.

The frequency check added 100 cells, 937 µm² and 6 flip-flops. The synthesis of the sorted file
list gave 10 694 cells and 97 366 µm², against 10 594 cells and 96 429 µm² just before it.

The monitor slicer left the cell count about as it was. `make logic` at commit 82fa8a7 gave 10 657
cells, 1683 flip-flops (1611 dfrtp, 72 dfstp) and 97 819 µm², against 10 715 cells, 1615
flip-flops and 97 350 µm² for the RTL of main with the same script. The scan lost its PRBS
reference and its search over the four data trims (148 flip-flops against 216) and its population
counts shrank to 8 bits, while the detect (43), the ninth calibration search (28), the monitor's
deserializer (14), its two code registers (15), the new host registers and the sequencer's
counters took the rest. With an unused signal of the scan taken out afterwards, the same script
gave 10 624 cells and 97 646 µm², and the flow was not run on that version.

Two warnings remain, both from ABC:

- "Detected 9 multi-output cells (sky130_fd_sc_hd__fa_1 ...)". ABC's Liberty reader leaves the full
  and half adders out of its mapping library, so they are never used.
- "The network is combinational". ABC gets only the combinational logic, since the flops are mapped
  by dfflibmap before it.

## Flow

The flow bench (`ROUTE_CORES=3 signoff sim signoff/lane.toml flow --corner tt`) ran once at commit
1097e80, with clk250 timed at 3.70 ns and word_clk at 14.8 ns. It met every flow row.

| Figure | Value | Row |
|---|---|---|
| Setup slack, slow (ns) | 0.120 | ≥ 0 |
| Hold slack, slow (ns) | 0.358 | ≥ 0 |
| Setup slack, fast (ns) | 1.530 | ≥ 0 |
| Hold slack, fast (ns) | 0.134 | ≥ 0 |
| Derate applied, early and late (%) | 5 | ≥ 5 |
| Word clock (MHz) | 67.57 | ≥ 62.5 |
| Demux clock (MHz) | 270.27 | ≥ 250 |
| Detailed-route DRC violations | 0 | 0 |
| Antenna violations | 0 | 0 |
| Standard cells, fill and taps left out | 14 214 | |
| Design area (µm²), utilization | 131 830, 49 % | |
| Power at tt, default activity (mW) | 23.2 | |

The worst setup path at the slow corner is the demux word register on clk250 (`data_word[0]` back
to itself, 0.120 ns), and the worst in the word domain runs from `control.trained` into the scan's
error sum `scan.errors_prev1` (0.323 ns). The flow's own synthesis gave 12 494 cells and
108 707 µm² before placement. The bench took 41.9 minutes of wall time and 94.2 CPU minutes, beside
other work on the machine, against its limit of 45 minutes. The detailed route had three threads
here, while `flow/run.sh` gives it four by default.

A timing session on the global route of this run (`5_1_grt.odb`, parasitics estimated from the
global route, slow corner) found the word domain at -0.308 ns, from `host.trim_value` into the
scan's lowest data trim `scan.lowest` through 13.5 ns of logic, and the ring counter's low half at
-0.049 ns. The sign-off on the extracted parasitics met both, but with 0.12 ns of setup slack there
is little room left above 270 MHz.

The frequency check and the sequencer's outputs `in_loop` and `in_locked_state` added about 100 cells
and 6 flops, and with them the `flow` bench of the `.ci/run` of 5072c9d missed setup at the slow
corner by 0.0127 ns, on `demux_words.data_word[4]` back to itself through three buffers on the
word's long net. The setup repair after CTS now aims at 0.2 ns instead of 0.05 ns
(`SETUP_SLACK_MARGIN` in `flow/config.mk`, note "Demux word setup after the frequency check"). In the
`.ci/run` of 996cd28 the flow met every row: setup 0.173 and 1.483 ns and hold 0.261 and 0.083 ns at
the slow and fast corners, 14 363 cells, no route DRC or antenna violation, in 13.2 minutes and 33.8
CPU minutes.

The flow bench ran again on the monitor logic at commit 82fa8a7 (`signoff sim signoff/lane.toml flow
--corner tt`, four route threads), with its activity record made beforehand by
`flow/record_activity.py --case relock_step --params` on the copy of the typical set with nine
slicer offsets, because `model/params_tt.txt` still holds eight. It met every flow row in 8.8
minutes of wall time and 22.1 CPU minutes.

| Figure | Value | Row |
|---|---|---|
| Setup slack, slow (ns) | 0.218 | ≥ 0 |
| Hold slack, slow (ns) | 0.202 | ≥ 0 |
| Setup slack, fast (ns) | 1.501 | ≥ 0 |
| Hold slack, fast (ns) | 0.090 | ≥ 0 |
| Derate applied, early and late (%) | 5 | ≥ 5 |
| Word clock (MHz) | 67.57 | ≥ 62.5 |
| Demux clock (MHz) | 270.27 | ≥ 250 |
| Detailed-route DRC violations | 0 | 0 |
| Antenna violations | 0 | 0 |
| Standard cells, fill and taps left out | 14 263 | |
| Design area (µm²), utilization | 129 970, 47 % | |
| Power at tt, default activity (mW) | 16.8 | |
| Power at tt, simulated activity (mW) | 15.74 | |

### Power at tt

The typical session reports the power of the routed logic twice, first with OpenSTA's default
activity and then with the activity of a simulated window of locked traffic. `make activity` runs
the logic bench's case `relock_step` (reference at 0 ppm, transmitter 300 ppm fast, PRBS7) with
`+activity=`, and `tb/logic_tb.sv` writes every change of the logic's inputs and the registered
outputs at every falling word clock into `build/logic/activity/locked.txt`. The record runs from
reset to the end of a window that opens 2 µs after the first lock and lasts 4 µs, 38.5 to 42.5 µs,
well before the case's phase step at 70 µs. The bench's own output is unchanged, and
`benches/flow.py` makes the record before it starts the flow.

After the route, `flow/run.sh` replays the record on `6_final.v` in Icarus with the kit's functional
cell models and no delays, and dumps every cell pin over the window. The clocks change at their
recorded times and every other input 1 ps later, so that no flop sees its data change on its own
edge. The bench fails when a registered output differs from the record at any of the 2554 falling
word clocks, when the dump or the report section is missing, or when fewer than 95 % of the pins
were annotated. `read_vcd -scope replay_tb/dut` finds the cell pins by name, because the dump keeps
the netlist's instance names. It annotated 48 979 of 49 002 pins, and the 23 left are antenna diodes.

The flow flattens the design, so only the registers and two delay gates keep their module in their
names. `benches/flow.py` gives every other cell to the modules of the registers that its outputs
reach, shared by their count, and a cell that reaches no register (output buffers, the bus read
mux, clock-tree load cells) to the registers behind its drivers. It writes the table to
`build/flow/reports/sky130hd/rx_logic/base/power_blocks.md`. The groups are those of
`report_power`, in which a flop that drives a clock counts as clock.

In the `signoff sim` run of ccf731c at tt (`ROUTE_CORES=3`), the simulated activity gave 15.84 mW
against 20.0 mW with the default activity.

| Block | Registers | Sequential (mW) | Combinational (mW) | Clock (mW) | Total (mW) | Share (%) |
|---|---|---|---|---|---|---|
| `demux_words` | 114 | 1.534 | 0.338 | 1.501 | 3.373 | 21.3 |
| `frequency` | 322 | 0.993 | 0.173 | 1.236 | 2.402 | 15.2 |
| `pattern_check` | 168 | 0.619 | 1.229 | 0.488 | 2.337 | 14.8 |
| `scan` | 216 | 0.551 | 0.675 | 0.641 | 1.866 | 11.8 |
| `loop` | 166 | 0.513 | 0.827 | 0.426 | 1.766 | 11.1 |
| `offsets` | 240 | 0.607 | 0.440 | 0.703 | 1.751 | 11.1 |
| `host` | 173 | 0.438 | 0.000 | 0.527 | 0.965 | 6.1 |
| `rx_logic` (top registers) | 135 | 0.404 | 0.049 | 0.492 | 0.945 | 6.0 |
| `control` | 81 | 0.210 | 0.004 | 0.222 | 0.437 | 2.8 |
| Total | 1615 | 5.870 | 3.735 | 6.236 | 15.841 | 100.0 |

Most of the power is clocking. The clock group (6.24 mW) and the flops (5.87 mW, nearly all of it
internal power) take 12.1 of the 15.8 mW, and the combinational logic 3.7 mW, a third of that in
the PRBS checker. The default figure is not an upper bound of this one. It gave the
word clock's tree no activity and 1125 of the 1615 flops no dynamic power, and it put 16.3 mW into
combinational logic, 7.0 mW of it in the CDR (note "Default switching activity of the flow").
The replay added 11 s to the bench and the second report about 5 to 9 s to the sign-off timing.

On the same routed netlist, a record of `lock_0` (reference 2.2 % low, so clk250 at 244 MHz) gave
15.6 mW, one of `signal_loss` before its silence 15.9 mW, and a scratch record of `relock_step` with
a 16 µs window gave the same groups as the 4 µs window to 0.01 mW.

In the flow run on the monitor logic (section Flow), the replay of `relock_step` matched the record
at all 2554 falling word clocks and annotated 49 229 pins (99.95 %). The simulated activity gave
15.74 mW.

| Block | Registers | Sequential (mW) | Combinational (mW) | Clock (mW) | Total (mW) | Share (%) |
|---|---|---|---|---|---|---|
| `demux_words` | 128 | 1.709 | 0.373 | 1.558 | 3.640 | 23.1 |
| `frequency` | 322 | 0.989 | 0.150 | 1.218 | 2.356 | 15.0 |
| `pattern_check` | 168 | 0.628 | 1.187 | 0.465 | 2.280 | 14.5 |
| `offsets` | 268 | 0.678 | 0.475 | 0.775 | 1.928 | 12.2 |
| `loop` | 166 | 0.519 | 0.808 | 0.495 | 1.822 | 11.6 |
| `host` | 189 | 0.478 | 0.000 | 0.501 | 0.979 | 6.2 |
| `rx_logic` (top registers) | 153 | 0.450 | 0.059 | 0.452 | 0.961 | 6.1 |
| `scan` | 148 | 0.376 | 0.042 | 0.476 | 0.894 | 5.7 |
| `control` | 98 | 0.253 | 0.004 | 0.283 | 0.541 | 3.4 |
| `detect` | 43 | 0.130 | 0.102 | 0.111 | 0.343 | 2.2 |
| Total | 1683 | 6.211 | 3.200 | 6.333 | 15.744 | 100.0 |

The scan took 0.89 mW against 1.87 mW in the run of ccf731c above, since it no longer holds a PRBS
reference or counts 32-bit error words, and the detect, which runs on every word, took 0.34 mW.
