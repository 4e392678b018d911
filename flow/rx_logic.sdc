current_design rx_logic

# CLOCKS
# clk250 is timed at 270 MHz, not at its 250 MHz lock point, because the band search counts one
# band above the target before it settles. The logic bench holds the search below 270 MHz, and
# the training harness reached at most 258.2 MHz on the fitted ss, tt and ff models.
create_clock -name clk250 -period 3.70 [get_ports clk250]

# The word clock is made on the delay gate after the phase register, because the tree
# builder crashes on a generated clock placed on the register's own output.
create_generated_clock -name word_clk -source [get_ports clk250] -divide_by 4 \
  [get_pins demux_words.word_clock_gate/X]

create_clock -name ref_clk -period 16.0 [get_ports ref_clk]

# ref_clk is the host reference and runs asynchronous to the lane. Every crossing goes
# through a toggle handshake or a reset synchroniser (freq_acq and rx_logic resets).
set_clock_groups -asynchronous -group {clk250 word_clk} -group {ref_clk}

# The words change on the clk250 edge after byte 3, two clk250 cycles before word_clk
# rises and two after it, so the crossing into the word domain has two clk250 cycles for
# setup and a hold window that reaches back two cycles. The reset release (rst250_n)
# starts the phase counter, so word_clk first rises two cycles after it too.
set_multicycle_path 2 -setup -start -from [get_clocks clk250] -to [get_clocks word_clk]
set_multicycle_path 3 -hold -start -from [get_clocks clk250] -to [get_clocks word_clk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set data_inputs [get_ports {dq[*] eq[*] mq[*]}]
set bus_inputs [get_ports {bus_write bus_addr[*] bus_wdata[*]}]
set word_outputs [get_ports {word[*] bus_rdata[*] locked}]
set code_outputs [get_ports {band[*] fine[*] ctle1[*] ctle2[*] mute delay[*] trim[*] monitor_trim[*] monitor_delay[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT DELAYS
source /opt/signoff/sdc.tcl

set demux_side [at_mean_arrival clk250]
set_input_delay {*}$demux_side -max 1.5 $data_inputs
set_input_delay {*}$demux_side -min 0.3 $data_inputs

set word_side [at_mean_arrival word_clk]
set_input_delay {*}$word_side -max 4.0 $bus_inputs
set_input_delay {*}$word_side -min 0.5 $bus_inputs
set_output_delay {*}$word_side -max 4.0 $word_outputs
set_output_delay {*}$word_side -min 0.0 $word_outputs

# The codes settle the analog blocks, which hold no clock, so they only need to arrive
# well inside a word.
set_output_delay {*}$word_side -max 4.0 $code_outputs
set_output_delay {*}$word_side -min 0.0 $code_outputs

set ref_side [at_mean_arrival ref_clk]
set_output_delay {*}$ref_side -max 4.0 [get_ports demux_rst]
set_output_delay {*}$ref_side -min 0.0 [get_ports demux_rst]

# rst_n is asynchronous and meets ref_clk's reset synchroniser, so it keeps a bound on its
# delay and drops the hold check.
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
