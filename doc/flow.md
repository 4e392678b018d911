# Logic flow

`flow/run.sh` (`make flow`) takes `rx_logic` through the kit's stock OpenROAD-flow-scripts for
sky130hd at `$FLOW_HOME`, with its work and results in `build/flow/`, and then times the routed
layout in one OpenROAD session a Liberty corner (`flow/sta.tcl`) on the final database and the flow's
SPEF. `benches/flow.py` runs the script and reads every figure from those reports. Synthesis reads
every `rtl/*.sv` with Yosys's `read_slang`.

- The flow repairs at two corners, slow (`ss_100C_1v60`) and fast (`ff_n40C_1v95`), which lie
  outside the lane's own ss and ff supplies of 1.71 and 1.89 V. Area and power come from a third
  session at `tt_025C_1v80`. Power is reported twice there, with OpenSTA's default switching activity
  and from the activity of a locked lane, which `make activity` records from the logic bench's case
  `relock_step` and the flow replays on the routed netlist in Icarus (`tb/replay_tb.sv`).
- After the tree is built, `flow/post_cts.tcl` reads the SDC again, so that the port budgets count
  from the registers' mean clock arrival, and repairs setup and then hold there. The setup repair
  leaves out the crossing from clk250 into the word domain, which a session with both corners
  mistimes, and the repair after global routing is skipped for the same reason (note "Word-clock
  crossing at the slow corner").
- The sign-off sessions load one corner each, because with both corners in one session the word
  clock takes the fast corner's latency up to its divider.
- The flow stops at the stock final report, which writes the database, netlist and SPEF that the
  replay and the sign-off read. The GDS merge, the IR drop of the rails and the final images are
  left out, because nothing reads them, and idle OpenMP threads sleep instead of spinning (note
  "CPU time of the logic flow").
- `flow/run.sh` ends with the wall time of its stages and the wall and CPU time of every flow step,
  which it also writes to `step_times.txt` in the work folder. `benches/flow.py` takes the work
  folder as an optional argument, `build/flow` by default.

## Clocks and constraints

| Clock | Defined on | Timed at | In lock |
|---|---|---|---|
| `clk250` | port `clk250`, from the data demux | 270.3 MHz (3.70 ns) | 250 MHz |
| `word_clk` | `demux_words.word_clock_gate/X`, clk250 divided by 4 | 67.6 MHz | 62.5 MHz |
| `ref_clk` | port `ref_clk`, asynchronous to both | 62.5 MHz | 62.5 MHz |

clk250 is timed above its lock point, because the band search counts the band above the target
before it settles and may take clk250 up to 270 MHz ("Receive logic", section "Training", paragraph
"Clock range").

The SDC (`flow/rx_logic.sdc`) derates every delay by 5 % early and late and adds 100 ps of setup and
50 ps of hold uncertainty. The demux bytes (`dq`, `eq`) and the monitor's two bits (`mq`) arrive
0.3 to 1.5 ns after clk250, the host bus 0.5 to 4 ns after word_clk, and `word`, `bus_rdata`,
`locked` and the lane's codes, the monitor's among them, leave with 4 ns of output delay on word_clk
(`demux_rst` on ref_clk). Ports are driven by `buf_4` and loaded
with 10 fF. The crossing from clk250 into the word domain is a multicycle path of two clk250 cycles,
and `rst_n` has an 8 ns bound and no hold check.

## Results

The `flow` bench of the `.ci/run` of 4f45f8c, the first with the monitor's logic (the signal detect,
the scan on the monitor and the monitor's codes), met every flow row with `clk250` timed at 3.70 ns.
Its slacks, clocks and violations are rows of the results table in "RX lane datasheet", section
"Results", and its cell count, area and power stand beside them there. The worst setup slack at the
slow corner fell from 0.227 ns in the `.ci/run` of 622d80f to 0.165 ns, and the worst hold slack
there from 0.513 to 0.258 ns.

The power of a locked lane by block in the `.ci/run` of 4f45f8c (`power_blocks.md` in the flow's
report folder) is given below. The flow flattens the design, so the cells that keep no module in
their names are shared among the modules of the registers that they reach, by register count. The
scan no longer keeps a PRBS reference of its own, so it fell from 216 registers and 1.87 mW (`.ci/run`
of ad34f2a) to 148 and 0.81 mW, and the signal detect adds 43 registers and 0.36 mW.

| Block | Registers | Sequential (mW) | Combinational (mW) | Clock (mW) | Total (mW) |
|---|---|---|---|---|---|
| `demux_words` | 128 | 1.71 | 0.39 | 1.47 | 3.57 |
| `frequency` | 322 | 0.99 | 0.14 | 1.25 | 2.38 |
| `pattern_check` | 168 | 0.62 | 1.21 | 0.52 | 2.35 |
| `offsets` | 268 | 0.68 | 0.48 | 0.77 | 1.93 |
| `loop` | 166 | 0.51 | 0.80 | 0.50 | 1.81 |
| `rx_logic`, top registers | 153 | 0.46 | 0.06 | 0.52 | 1.03 |
| `host` | 189 | 0.48 | 0.00 | 0.54 | 1.02 |
| `scan` | 148 | 0.38 | 0.03 | 0.41 | 0.81 |
| `control` | 98 | 0.25 | 0.00 | 0.31 | 0.57 |
| `detect` | 43 | 0.13 | 0.10 | 0.13 | 0.36 |
| Total | 1683 | 6.20 | 3.21 | 6.41 | 15.82 |

With the default activity OpenSTA gives the word clock's tree no activity, and in the `.ci/run` of
ad34f2a it put 16.3 of its 20 mW in combinational logic (16.2 mW in all in that of 4f45f8c), so that figure is not a locked lane's (note "Default switching activity of
the flow").

"Receive logic", section "Power at tt", describes the record, the replay and the sharing, with the
table of the `signoff sim` run of ccf731c.

In the `.ci/run` of 996cd28 the flow took 13.2 minutes of wall time and 33.8 CPU minutes beside the
lanes, against the bench's limit of 45 minutes, with the detailed route on four threads
(`ROUTE_CORES`), which took 7.3 of those minutes and 25.6 of the CPU minutes. It started 18 minutes
into the spec group, when the offset samples had ended. Global placement keeps two threads, because
its result may depend on the count.

## Setup at the slow corner

The setup repair after CTS aims at 0.2 ns of slack on estimated wires. At 0.05 ns the `.ci/run` of
5072c9d missed setup at the slow corner on a demux word register's hold loop once the frequency
check had moved the placement ("Receive logic", section "Flow", and note "Demux word setup after the
frequency check"), and at 1097e80 the worst setup path at the slow corner was the same kind of loop
on `data_word[0]` (same section). The 14-bit ring counter of `freq_acq`, which missed by 0.160 ns in
an earlier run of the bench, takes its upper half's carry a cycle late (note "Ring counter setup at
the slow corner").

The global router holds back 0.7 of met1 and 0.4 of met2 (notes "Word-clock crossing at the slow
corner" and "Detailed route on met1"). On a scratch run of `flow/run.sh` with the settings of 0193b05
and one or two other jobs on the machine, the flow took 21.8 minutes and 55.7 CPU minutes, against
33.3 and 81.6 for the previous settings at the same thread counts, and the CTS step fell from 8.7
minutes to under one.
