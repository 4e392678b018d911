# The word clock delay gates are buffers to the resizer, which would take them out.
set_dont_touch [get_cells {demux_words.word_clock_delay demux_words.word_clock_gate}]
