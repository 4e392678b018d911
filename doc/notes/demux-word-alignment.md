# Demux word alignment

## What failed

Each demux divided its own `ck2` by two and clocked its words from that divider, and neither divider had a reset. The data demux runs on the data phases and the edge demux on the odd phases, so the two dividers came up in whatever state their operating points gave. Started in opposite states, every edge word sat four bits away from its data word, the phase detector compared each edge bit with data 4 UI away, and early and late votes cancelled at every phase. The benches hid this by pinning both dividers low with `.ic`.

## Cause

Two free-running dividers have two relative states, and nothing in the cells or the lane fixed which one silicon would take.

## Fix

Only the data demux's divider runs. Its output leaves the cell on `clk250`, and both demuxes take their word clock from the new input `wck`, which the lane ties to `clk250`. The edge demux holds its own divider in reset with `rst` at vdd, and its `clk250` pin drives a net of its own (`clk250_edge`). The data demux's `rst` is a lane port, driven by the logic's `demux_rst`.

| Pin | Data demux | Edge demux |
|---|---|---|
| `ck0` to `ck3` | data clocks `dck0` to `dck3` | edge clocks `eck0` to `eck3` |
| `wck` | `clk250` | `clk250` |
| `clk250` | lane port `clk250` | `clk250_edge`, unused |
| `rst` | lane port `rst` | vdd |

With one divider the alignment no longer depends on how the lane starts. The divider can still start on either of two `ck2` edges, which moves the data and edge words together by four bits, and the logic's word alignment takes care of that.

The first word after `rst` falls carries a stale first half, because the half-word flops take their bits on the falling edge of `wck`, which has not happened yet. The logic must drop that word, and the bench judges words from the second one on.

## Check

The `demux` bench runs the pair as the lane has it: one divider, four data and four edge inputs, and edge clocks 0.5 UI after the data clocks. It runs twice, with `rst` released 0.5 ns before and 0.5 ns after a rising edge of `ck2`, so the divider starts in each of its two states. Each data input carries a PRBS7 and each edge input an independent PRBS7, so that data and edge words are aligned to what was sent each on its own. `demux_edge_alignment_errors` counts the edge bits that land outside the word of their data bits, plus any edge bit that matches nothing sent, over both runs. It must be 0. Each run checks 72 data bits and 72 edge bits.

The figures below come from the `demux` bench of this change, run at each corner from a header that `signoff sim` wrote.

| Figure | tt | ss | ff |
|---|---|---|---|
| Word phase, early and late release | 0, 4 | 0, 4 | 0, 4 |
| Data bit errors, both runs | 0 | 0 | 0 |
| `demux_edge_alignment_errors` | 0 | 0 | 0 |
| Word-flop setup margin, worst of both demuxes (ps) | 587 | 681 | 516 |
| Word-flop hold margin, worst of both demuxes (ps) | 535 | 425 | 622 |
| Q pins against `clk250` falling, setup and hold (ps) | 1603, 2366 | 1501, 2472 | 1679, 2281 |
| Data and edge demux current (µA) | 216, 135 | 209, 131 | 224, 140 |

The word-flop margins are taken on the cell's own nets: `a0`, `a1`, `r2` and `r3` against the rising edges of `dn` (half-word flops) and `dp` (word flops), and `h0` to `h3` against `dp`.
