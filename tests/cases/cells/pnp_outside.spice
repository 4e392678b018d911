.subckt pnp_outside e vss
XQ1 vss vss e sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_outside
