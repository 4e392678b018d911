.subckt lane_code_short ph0 cb0 dly0 dly1 dly2 dly3 dly4 dly5 dck0 vdd vss
xcb0 ph0 cb0 vdd vss clkbuf
xdd0 cb0 dck0 dly0 dly1 dly2 dly3 dly4 dly5 vdd vss delay
.ends lane_code_short
