Slicer resolution of +-10 mV at the lowest common mode of the lane

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ib 20u

* INPUT THROUGH THE CTLE OUTPUT RESISTANCE
* The input flips during every precharge, so that both outputs switch at every decision.
vcm cm 0 1.12
vdiff diff 0 pwl(0 -0.01 1.99n -0.01 2.01n 0.01 3.99n 0.01 4.01n -0.01 5.99n -0.01 6.01n 0.01 7.99n 0.01 8.01n -0.01)
einp inps cm diff 0 0.5
einn inns cm diff 0 -0.5
rinp inps inp 300
rinn inns inn 300
cinp inp 0 30f
cinn inn 0 30f

* CLOCK
vclk clks 0 pulse(0 {vdd} 485p 30p 30p 970p 2n)
rclk clks clk 50

* TRIMS AT ZERO
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0

xslicer inp inn clk qp qn t0 t1 t2 t3 t4 t5 t6 t7 ib vdd 0 slicer

* DEMUX FLIP-FLOP
* As in the lane, qp drives a retiming flop through the demux's route estimate and qn drives nothing.
* The flop's master is held open, as it is while the slicer decides, which is its heavier input load.
.include $ROOT/cells/demux.spice
croute qp 0 5f
xflop qp vdd 0 dq vdd 0 demux_flop

.control
tran 1p 9.5n

* DECISIONS
* Edges 2 to 5 decide +10, -10, +10 and -10 mV. The first decision only sets the latch state.
let half = 0.5 * v(vdd)[0]
meas tran clock2 when v(clk)=$&half rise=2
meas tran clock3 when v(clk)=$&half rise=3
meas tran clock4 when v(clk)=$&half rise=4
meas tran clock5 when v(clk)=$&half rise=5
meas tran qp2 when v(qp)=$&half td=$&clock2 cross=1
meas tran qn2 when v(qn)=$&half td=$&clock2 cross=1
meas tran qp3 when v(qp)=$&half td=$&clock3 cross=1
meas tran qn3 when v(qn)=$&half td=$&clock3 cross=1
meas tran qp4 when v(qp)=$&half td=$&clock4 cross=1
meas tran qn4 when v(qn)=$&half td=$&clock4 cross=1
meas tran qp5 when v(qp)=$&half td=$&clock5 cross=1
meas tran qn5 when v(qn)=$&half td=$&clock5 cross=1

* A wrong or missing decision leaves an output unswitched until a later edge, which the limit catches.
let positive = max(max(qp2, qn2) - clock2, max(qp4, qn4) - clock4)
let negative = max(max(qp3, qn3) - clock3, max(qp5, qn5) - clock5)
let resolution_ps = 1e12 * max(positive, negative)
let resolution_positive_ps = 1e12 * positive
let resolution_negative_ps = 1e12 * negative
print resolution_ps
print resolution_positive_ps
print resolution_negative_ps
.endc

.end
