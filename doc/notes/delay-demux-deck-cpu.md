# Delay, demux and slicer decks: CPU

The delay sweep runs each of the 128 codes from time zero, because its edges are paired by count. Every code used to run the whole window of 7.1 ns, although the model fit reads nothing after the third rising output edge, which comes between 4.8 and 6.4 ns. Each code's run now stops 30 ps after the last edge that its figures read. Both delay decks and the skew deck also run on KLU, and the slicer's model-figure decks run on KLU with shorter stops where nothing is read. No code, corner, figure, step or tolerance changed, and every printed figure is the same to its printed digits. The demux decks are unchanged, because none of the changes measured on them keeps their figures.

## Delay sweep

The two benches read different edges of the sweep, and each runs its own decks.

| Bench | Function | Edges read | Stop of a code |
|---|---|---|---|
| `lane` | `delay.table` (model fit) | third rising output edge | 30 ps after that edge |
| `blocks` | `delay.run` | rising edges 2 and 3, falling edge 2, every later rising edge of the window (duty), one input period (current), node swings at code 127 | 30 ps after the last of them, and the whole window at code 127 |

The duty reads every whole output period in the window, so at ff, and at the lowest codes at tt, the `blocks` decks run on to a fourth rising edge or to the end of the window. The `lane` decks save only the cell's input and output.

A deck cannot know a code's delay before its run, so the stop is set in the deck's control block. After each code, `meas` takes the code's first rising output edge, and the next code stops two periods later, plus 30 ps for one code step and the 30 ps guard. The first code of each deck runs the whole window.

The samples up to the guard are those of a run over the whole window, for these reasons:

- The step control of ngspice only looks back, and `MAX_STEP` is given, so the stop time enters only through the steps that reach it.
- ngspice evens out the last two steps before a breakpoint, and a step cut at the stop can be retried at another length. Rows within 19 ps of the stop can therefore differ, and the guard is 30 ps.
- The operating point of each code does not depend on the run before it. A code after a shortened code gave the same rows as in the old deck.

We compared every data file of the new decks with the same code's run over the whole window, at tt, ss and ff and for both benches. Every row more than 30 ps before the stop was identical.

After a deck, every data file is checked to hold each edge that the figures read at least 30 ps before its end, and for `blocks` also to end a period or less before the next rising edge that could fall inside the window. A code that falls short, for example one whose delay grows by more than 30 ps over the code before, is run again over the whole window in the deck `delayrerun`. A wrong stop can cost CPU but never a figure. No code fell short in the runs below. The check that the output has no more edges than the input now covers the span up to each stop, which holds every edge that a figure reads.

The skew deck stops 130 ps after the second cell's third rising edge, as the sweep's middle code places it, so that a start skew of up to 100 ps fits. When either cell's third rising edge is missing or too late, the deck is run again over the whole window (`delayskewrerun`).

KLU gives the same time points as the default solver on this cell (759 equations), and up to 3.1 % more iterations, because up to half of the operating points need dynamic gmin stepping. Each iteration is cheaper, and a deck took 3 to 8 % less CPU in four runs side by side. Every printed figure and every entry of the delay table stayed within 1.4e-12 of its old value.

## Slicer model figures

- The threshold search, resolution, kickback and aperture decks run on KLU. The threshold searches take the same iterations within 1 % and find the same thresholds to every printed digit, at 7 to 17 % less CPU.
- A resolution run stops 10 ps after the last evaluation phase that it reads (7.51 ns instead of 8.5 ns). Its maximum step is now written out as the 2 ps that was already the default.
- The aperture deck's clock run stops at 2.54 ns, 40 ps after the clock edge that it measures, instead of at 3.5 ns.

The slicer's own resolution deck (row `slicer_resolution`) is not changed.

## Demux decks

The decks already run on KLU, which took 21.4 s of CPU against 30.7 s for the default solver side by side. Their figures read edges up to 47.9 ns of the 48.1 ns window, so a shorter stop would save less than 1 %. About 20 source corners a nanosecond (eight clocks and eight data inputs) set most of the time points, and each corner restarts the step at a tenth of the last one.

A longer maximum step moves the timing figures. At tt, 30 ps instead of 20 ps saves 9.6 % of the iterations and moves figures by up to 0.25 %, and 40 ps saves 12.7 % and moves `demux_word_hold_ps` by 0.72 %. Both change printed digits, and the demux latency also feeds the model fit, so neither was taken.

## Measured and left

- The operating points are 0.44 % of the iterations of a delay deck and 0.26 % of a demux deck. In a threshold-search deck they are 6 %, because 26 of its 104 operating points need gmin stepping. Each run's operating point is kept.
- Saving all eleven vectors in a `lane` delay deck instead of two took 34.7 s against 34.4 s side by side, so fewer saved vectors save nothing measurable.

## Results

The figures before are from scratch runs of dcac88a and those after from scratch runs of 59d22c9, through a Python driver on the header and cell netlist of a signoff run at tt, with ss and ff headers of the same form. CPU is each ngspice run's own user and system time, with the old and the new deck run side by side on a machine shared with other work (load average about 9 on 8 cores). Iterations and time points are ngspice's own counts (`rusage all`), which do not depend on the load.

| Deck | Corner | CPU before (s) | CPU after (s) | Iterations before | Iterations after | Time points before | Time points after |
|---|---|---|---|---|---|---|---|
| `blocks` delay0 | tt | 43.3 | 33.5 | 175350 | 147912 | 50467 | 41387 |
| `blocks` delay1 | tt | 41.8 | 32.1 | 170423 | 142647 | 50412 | 41009 |
| `lane` delay0 | tt | 45.6 | 35.6 | 175350 | 137310 | 50467 | 38438 |
| `lane` delay1 | tt | 43.8 | 34.9 | 170423 | 142208 | 50412 | 40876 |
| delayskew | tt | 2.5 | 2.0 | 3298 | 2848 | 916 | 749 |
| `blocks` delay0 | ss | 44.5 | 34.9 | 159901 | 133253 | 48832 | 39492 |
| `blocks` delay1 | ss | 43.1 | 35.9 | 159899 | 144157 | 48832 | 42847 |
| `lane` delay0 | ss | 43.5 | 33.8 | 159901 | 133253 | 48832 | 39492 |
| `lane` delay1 | ss | 40.4 | 35.5 | 159899 | 143929 | 48832 | 42777 |
| delayskew | ss | 2.3 | 2.0 | 3037 | 2770 | 869 | 753 |
| `blocks` delay0 | ff | 52.1 | 47.8 | 204053 | 202462 | 53175 | 52609 |
| `blocks` delay1 | ff | 55.6 | 40.8 | 201523 | 163558 | 52849 | 42353 |
| `lane` delay0 | ff | 54.1 | 37.4 | 204053 | 148692 | 53175 | 38082 |
| `lane` delay1 | ff | 55.2 | 39.4 | 201523 | 156424 | 52849 | 40415 |
| delayskew | ff | 3.2 | 2.6 | 3872 | 3043 | 978 | 763 |

The two sweep decks of a corner took 21 to 23 % less CPU at tt, 17 to 19 % at ss, and 18 % (`blocks`) and 30 % (`lane`) at ff. At ff the `blocks` delay0 deck runs nearly every code to the end of the window for its duty.

The slicer decks of `slicer.run`, which include those of `slicer.model_figures`, were run old and new side by side at each corner.

| Deck | CPU before, tt / ss / ff (s) | CPU after, tt / ss / ff (s) | Iterations at tt, before / after |
|---|---|---|---|
| slicer_trim_1.20 | 27.3 / 27.1 / 26.0 | 23.5 / 23.4 / 22.6 | 122977 / 122977 |
| slicer_aperture | 10.3 / 10.9 / 9.8 | 9.2 / 9.7 / 8.6 | 48071 / 46866 |
| slicer_resolve_1.20_10mv | 2.7 / 3.2 / 2.6 | 2.2 / 2.3 / 2.2 | 10855 / 9607 |
| slicer_resolve_1.20_1mv | 2.8 / 3.0 / 2.7 | 2.4 / 2.6 / 2.2 | 10938 / 9691 |
| slicer_trim_1.03 and 1.40 (`blocks` only) | 55.5 / 51.1 / 51.9 | 49.0 / 45.5 / 45.2 | 246298 / 246298 |
| kickback and two resolution runs (`blocks` only) | 7.7 / 7.4 / 7.1 | 7.3 / 6.5 / 6.0 | 29906 / 27413 |

The decks of `slicer.model_figures` took 43.1, 44.1 and 41.1 s at tt, ss and ff before and 37.2, 38.0 and 35.5 s after.

Every figure that `delay.run` prints, and every entry of `delay.table`, is the same before and after at each corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| `delay_early_ui` | 0.734151 | 0.954884 | 0.545698 |
| `delay_late_ui` | 0.746857 | 0.978582 | 0.552144 |
| `delay_step_ui` | 0.0122432 | 0.0158004 | 0.00940226 |
| `delay_mid_ps` | 1229.43 | 1651.45 | 914.736 |
| `delay_fall_mid_ps` | 1337.56 | 1714.9 | 1012.86 |
| `delay_node_swing_ps` | 146.692 | 220.652 | 112.52 |
| `delay_duty_pct` | 63.5616 | 63.7891 | 61.3587 |
| `delay_current_ua` | 346.879 | 359.067 | 335.304 |
| `delay_start_skew_ps` | 5.5e-10 | 8.6e-11 | 2.1e-08 |
| Table at codes 0, 64 and 127 (ps) | 862.36, 1229.43, 1602.86 | 1174.01, 1651.45, 2140.74 | 641.89, 914.74, 1190.81 |

With the stops alone (scratch runs of 4d2b27e, before KLU) every figure and table entry was identical to the last bit. With KLU, `delay_current_ua` moved by at most 9e-13 of its value and `delay_late_ui` at ss by 4e-13, and the table by at most 1.3 fs.

Every figure of `slicer.run` at each corner is the same to its printed six digits, the largest change being 8e-9 of `slicer_sensitivity_mv`. The thresholds of every search and the aperture are identical, and the model's slicer parameters are the same to the seven digits that the parameter file holds.

## Open points

- The benches were not run whole through `signoff sim`, and no `.ci/run` was made with these decks, so CI's own CPU after the change is not measured. Scaled by the figures above, the sweep decks would save about a fifth of their CPU.
- The `lane` bench's figures downstream of the model fit were not rerun. Its inputs from these decks (the delay table, the slicer's model figures and the demux latency) are unchanged to the digits written into the parameter file.
