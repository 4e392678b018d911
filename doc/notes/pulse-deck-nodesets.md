# Nodesets of the pulse and front-end decks

The pulse deck solves the operating point of the channel and front end 70 times: once for `dc.dat`,
once in each of its 68 AC analyses and once before the isolated-bit transient. Every solve starts from
nodesets that `pulse_op` takes from one operating point of the same circuit. The front end's AC deck
solves its own point 64 times and its CMRR deck 4 times. The codes only switch devices that carry no
DC current, so the point is the same at every code (at tt every node voltage of codes 0 0 and 7 7
agreed to 12 digits, the code lines aside).

## Where the CPU went

We ran the pulse deck at tt with `rusage all` at the end of its control block, the deck before and
after this change side by side on the tt header and cell netlist of a signoff run:

| Part of the pulse deck at tt | Before (s) | After (s) |
|---|---|---|
| Operating points, 70 | 88.4 (10 Newton steps each) | 29.4 (7 steps each) |
| AC points, 68 × 121 | 13.2 | 14.4 |
| Isolated-bit transient, 664 time points | 7.1 | 5.1 |
| Whole deck, ngspice's CPU | 106.9 | 47.4 |

Before the change `pulse_op` wrote a nodeset for each of the 1055 nets of the circuit. In each Newton
step that holds the nodesets, ngspice clears the matrix row of every nodeset node by looking up every
node of the circuit in it (`ZeroNoncurRow`), 6.6 million look-ups a step for 1055 nodesets and 6296
equations. One operating point then took about 1.5 s, where a Newton step of the device equations
alone takes about 2 ms (as in the transient). About three quarters of the deck's CPU went there, not
into the AC points or the transient.

## Change

`frontend.nodesets` keeps a nodeset only on the nets that a transistor touches, at the top level and
inside each cell instance, and leaves out the logic lines (nets that a voltage source holds and the
outputs of the inverters that they drive, such as the slicers' `tb` trim lines). The channel's nodes,
the resistors' inner nodes and the logic lines follow from the held nets within the same Newton
steps. The pulse deck now holds 249 nets. Smaller sets were tried in scratch decks of the operating
point alone: without the slicers' nets the point needed gmin stepping, and without part of them, the
CTLE's nets or the top level's it took 11 to 26 steps and cost more than the 249.

The front end's AC and CMRR decks started from sixteen guessed nodesets (`frontend.nodeset`). At tt
every one of the 64 points of the AC deck fell back to gmin stepping, 26112 Newton steps in all. They
now take the 249 nets from one operating point of their own (`frontend_op`), found from the same
guesses by the same steps (Newton first, gmin stepping where that fails), so that the slicers' output
latches, which hold either state at rest with their clock low, come up as before. The CMRR deck also
runs on KLU now, as the AC deck already did.

Nothing else changed: the same codes, frequencies, analyses, steps and tolerances.

## Figures before and after

From the same pairs of scratch runs. The pulse checks and the worst figure over the 64 codes, with the
pulse arrays compared at every code as a share of each array's peak:

| Pulse figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `pulse_alias_pct` | 0.3853038 | 0.3853038 | 0.3563489 | 0.3563489 | 0.4215711 | 0.4215711 |
| `pulse_crosstalk_ratio_error_pct` | 0.07681965 | 0.07681964 | 0.07640303 | 0.07640303 | 0.07732109 | 0.07732109 |
| `pulse_tran_error_pct` | 27.37817 | 27.37832 | 18.48984 | 18.49126 | 26.96421 | 26.96407 |
| `pulse_tran_gain` | 0.7657058 | 0.7656991 | 0.8373625 | 0.8373538 | 0.7834461 | 0.7834443 |
| `pulse_tran_scaled_error_pct` | 10.54538 | 10.54574 | 5.087244 | 5.086269 | 10.89151 | 10.89232 |
| `v_dc` (V) | 5.7e-13 | 3.9e-13 | 5.414768e-09 | 5.414928e-09 | -1.3e-13 | -1.2e-13 |
| Largest change of `pulse_main_mv`, `pulse_isi_pct`, `crosstalk_*_mvpp` over the codes | | 3.1e-7 | | 2.5e-11 | | 4.2e-12 |
| Largest change of a victim or aggressor pulse, share of its peak | | 4.3e-7 | | 2.8e-11 | | 3.6e-12 |

`pulse_peak_ps` was the same at every code. The transient check moved by at most 2e-4 of its value,
because its own starting point is reached by a different path, and `v_dc` is zero to within 1e-12 V
at tt and ff. Against the 1055 nodesets, the 249 gave the front end's node voltages at codes 0 0 and
7 7 and at the transient's start to within 20 nV. The slicers' tails, which their clock holds off,
moved by 16 µV, and the channel's inner nodes by up to 0.36 mV of their 0.6 V, all inside ngspice's
relative tolerance. The channel is linear, so its AC response does not depend on them.

The front end's figures, with the decks before the change run again with `reltol=1e-7`, `vntol=1e-12`
and `abstol=1e-15` as a reference:

| Front-end figure | tt before | tt after | tt reference | ss before | ss after | ss reference | ff before | ff after | ff reference |
|---|---|---|---|---|---|---|---|---|---|
| `peaking_low_db` | 0.167872 | 0.167862 | 0.167875 | 0.337799 | 0.337605 | 0.337605 | 0.0212757 | 0.0208873 | 0.0208877 |
| `peaking_high_db` | 20.6826 | 20.6826 | 20.6826 | 21.215 | 21.2148 | 21.2148 | 19.6796 | 19.6791 | 19.6791 |
| `tia_peaking_share_db` | -0.431592 | -0.431593 | -0.431592 | -0.629706 | -0.629706 | -0.629706 | -0.241413 | -0.241414 | -0.241414 |
| `frontend_gain_dc_db` | -0.675673 | -0.675673 | -0.675673 | -0.104123 | -0.103696 | -0.103696 | 0.526846 | 0.528253 | 0.528253 |
| `ctle1_code`, `ctle2_code` | 2, 6 | 2, 6 | 2, 6 | 4, 2 | 4, 2 | 4, 2 | 6, 3 | 6, 3 | 6, 3 |
| `flatness_db` | 0.098283 | 0.0982831 | 0.0982857 | -0.147701 | -0.147905 | -0.147905 | 0.0432168 | 0.0427445 | 0.0427445 |
| `frontend_cmrr_1g_db` | 13.6488 | 13.6488 | 13.6488 | 13.4563 | 13.4563 | 13.4563 | 13.8818 | 13.8818 | 13.8818 |
| `frontend_cmrr_min_db` | 0.556178 | 0.556178 | 0.556178 | 0.185664 | 0.18566 | 0.185643 | 0.937177 | 0.93731 | 0.93731 |
| `frontend_cmrr_min_ghz` | 0.126145 | 0.126145 | 0.126145 | 0.112417 | 0.112417 | 0.112417 | 0.14155 | 0.14155 | 0.14155 |

At ss and ff the old guesses reached the point by plain Newton in 38 to 44 steps, which stopped
inside the default tolerance but short of the converged point: the gains and peaking were off by up
to 0.0014 dB. The new figures of the AC deck agree with the reference there to within 1e-6 dB and
those of the CMRR deck to within 4e-5 dB, so `peaking_low_db` at ff reads 0.0209 dB instead of 0.0213
in three digits. At tt the figures moved by about 1e-5 dB, and the reference lies within 1.3e-5 dB of
both. The channel loss, the headroom run and the slicer-input common mode come from decks that did
not change and were the same.

## CPU before and after

ngspice's own CPU seconds of the decks, before and after run side by side in scratch runs:

| Decks | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `pulse_op` and `pulse` | 109.5 | 50.0 | 112.7 | 56.3 | 121.7 | 57.3 |
| `frontend_op`, `frontend_ac` and `frontend_cmrr` | 113.3 | 37.3 | 35.7 | 37.7 | 34.7 | 35.4 |

The pulse deck runs in both `blocks` and `lane` at every corner. At ss and ff the front end's AC
points already converged without gmin stepping, so there the new operating-point deck costs about
the 3 s it adds.

The mute decks, the headroom run, the open-pad deck and the TIA's decks were measured and left as
they were. `mute_00` took 47 s at tt, 44 s of it in its transient of 4145 time points at 2.3 Newton
steps each. `frontend_headroom` took 30 to 40 s in 3215 time points, `open_pad` 9 s and the TIA's
decks 5 s together. Fewer time points there would need a coarser step or a looser truncation
tolerance, which was not tried.
