# RX lane, 2 GBd NRZ on SKY130

This is the receive half of a 2 GBd NRZ host link on SKY130 at 1.8 V (±5 %, −40 to 125 °C). It takes
the pad to 32-bit words at 62.5 MHz and recovers its own clock. Its front end is a shunt-feedback TIA
whose open-loop amplifier is compensated by an Rc1–Cc1 network, after "Techniques for Simultaneous
Optimization of Transimpedance Gain and Bandwidth for the Development of High-Speed, Low-Noise and
Area-Efficient Transimpedance Amplifier Designs" (M. B. Babar, McGill University, 2023), section 4.2.
Behind it sit two CTLE stages, eight quarter-rate StrongARM slicers (four data, four edge) with trim
DACs and two 4:8 demuxes, clocked by a four-stage ring through clock buffers and switched-load delays.

This first lane is built at transistor level at the typical corner, with every block of the data and
clock path present. The logic, the real-number model, the layout and the margin scan are not built
yet, and stand in `signoff/pending`.

## Block diagram

```
           200 fF                                       ┌─ slicer x4 (data) ─ demux 4:8 ─┐ dq[7:0]
 tx ─ channel ─ pad ─ tia ─ ctle ─ ctle ─ slicer input ─┤                                ├─ logic (not built)
                                                        └─ slicer x4 (edge) ─ demux 4:8 ─┘ eq[7:0]
 ring (band, fine) ─ clkbuf x8 ─┬─ delay x4 (code) ────── data-slicer clocks         clk250 = ring / 2
                                └─ delay x4 (code 32) ─── edge-slicer clocks
 bias: 20 uA reference mirrored to the TIA, both CTLE stages, the ring and the eight slicer DACs
```

## Results

RESULTS_TABLE

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `rx_lane.spice`, which only connects them |
| `channel/` | Bench channel (coupled RLGC ladder) and its generator |
| `benches/lane.py` | The command bench behind `blocks` and `lane` |
| `benches/rxbench/` | Deck builders, the transmitter model and the measurement code |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Measurement, channel, transmitter and netlist-rule tests |
| `doc/` | Design review table, design notes and plots |

## Running it

The sign-off tool `signoff` must be installed; the project cannot judge itself without it. Only its
last line SIGNOFF PASS means signed off. While rows stand in `signoff/pending`, a clean run ends in
SIGNOFF OPEN.

Two commands do all the set-up on a fresh machine (Python packages from `requirements.txt`):

```
make lane-tt     # the whole transistor lane at the typical corner, through signoff sim
make test        # the project's tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it installs the packages,
rebuilds the channel, runs the tests and `signoff run signoff/lane.toml`, and prints the pending list.
