Slicer input offset before and after trim

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref vdd iref 20u
xbias iref 0 0 0 0 ib 0 0 0 0 0 0 0 0 vdd 0 bias

* INPUT THROUGH THE CTLE OUTPUT RESISTANCE
vinp inps 0 1.2
vinn inns 0 1.2
rinp inph inp 300
rinn innh inn 300
cinp inp 0 30f
cinn inn 0 30f

* PREVIOUS DECISION
* The first cycle of every run carries 50 mV of either sign (vhistory at +1 or -1) to set the
* previous decision, and is not counted, so that the threshold can be read after each state.
vhistory sign 0 0
vshape shape 0 pwl(0 1 1.4n 1 1.6n 0)
bhistp inph inps v = 0.025 * v(sign) * v(shape)
bhistn innh inns v = -0.025 * v(sign) * v(shape)

* CLOCK
vclk clks 0 pulse(0 {vdd} 185p 30p 30p 970p 2n)
rclk clks clk 50
cclk clk 0 15f $ demux ck and wire

* TRIM CODE
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0

xslicer inp inn clk qp qn t0 t1 t2 t3 t4 t5 t6 t7 ib vdd 0 slicer

* DEMUX FLIP-FLOP INPUTS
xloadpn qpb qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadpp qpb qp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadnn qnb qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadnp qnb qn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option noinit
.options klu

.control
save v(qp)

* SETTINGS
* Every tran starts from a fresh operating point, so the trim gates are settled at the first clock edge.
* The bisection limits the step to 10 ps, which keeps the threshold within 0.2 mV of a 2 ps run. The votes
* take the default step (0.6 mV off) at a quarter of the cost, since the bisection measures whatever code they pick.
* A 100 ps step for the votes moved the trim code of two samples in 20 at ss, so their step stays the default.
let supply = @vsup[dc]
let common = 1.2
let span = 0.128 $ bisection range, volts either side of zero
let halvings = 10
let votes = 32
let first = 23 $ 1.15 ns on the 50 ps grid, 50 ps before the first falling clock edge
let spacing = 40 $ one clock period on the grid

* LOOP STATE
let pass = 0
let u = 128
let bit = 7
let trial = 128
let last = -1
let k = 0
let level = 0
let stop = 0
let ones = 0
let n = 0
let side = 0
let low = 0
let high = 0
let middle = 0
let halving = 0
let after_one = 0
let after_zero = 0
let centre = 0
let untrimmed = 0

while pass lt 2

  * TRIM SEARCH
  * Successive approximation on u = code + 128, so that bit 7 is the inverted sign. Each step starts
  * from the decision of the step before, as in the lane, and the pass at bit -1 only applies the result.
  if pass eq 1
    alter vinp dc = common
    alter vinn dc = common
    let u = 0
    let bit = 7
    while bit ge -1
      let trial = u
      if bit ge 0
        let trial = u + 2^bit
      end
      let k = 0
      while k lt 8
        let level = supply * (floor(trial / 2^k) - 2 * floor(trial / 2^(k + 1)))
        if k eq 7
          let level = supply - level
        end
        alter vt$&k dc = level
        let k = k + 1
      end
      if bit ge 0
        alter vhistory dc = last
        let stop = (first + spacing * votes + 1) * 50p
        tran 50p $&stop
        linearize v(qp)
        let ones = 0
        let n = 1
        while n le votes
          let ones = ones + (v(qp)[first + spacing * n] gt supply / 2)
          let n = n + 1
        end
        let last = 2 * (v(qp)[first + spacing * votes] gt supply / 2) - 1
        if ones gt votes / 2
          let u = trial
        end
        destroy all
      end
      let bit = bit - 1
    end
  end

  * OFFSET BISECTION
  * One threshold after a decision of qp = 1 and one after qp = 0. The offset is their mean and the
  * hysteresis half their difference. Only the cycle right after the history is read, since a later
  * cycle follows the slicer's own decision.
  let side = 1
  while side ge -1
    alter vhistory dc = side
    let low = -span
    let high = span
    let halving = 0
    while halving lt halvings
      let middle = (low + high) / 2
      alter vinp dc = common + middle / 2
      alter vinn dc = common - middle / 2
      let stop = (first + spacing + 1) * 50p
      tran 50p $&stop 0 10p
      linearize v(qp)
      if v(qp)[first + spacing] gt supply / 2
        let high = middle
      else
        let low = middle
      end
      destroy all
      let halving = halving + 1
    end
    if side eq 1
      let after_one = (low + high) / 2
    else
      let after_zero = (low + high) / 2
    end
    let side = side - 2
  end
  let centre = (after_one + after_zero) / 2
  if pass eq 0
    let untrimmed = centre
  end

  let pass = pass + 1
end

* FIGURES
let untrimmed_mv = abs(untrimmed) * 1000
let trimmed_mv = abs(centre) * 1000
let trimmed_edge_mv = max(abs(after_one), abs(after_zero)) * 1000
let hysteresis_mv = abs(after_zero - after_one) / 2 * 1000
let trim_code = u - 128
let trim_rail = (u eq 0) + (u eq 255)
print untrimmed_mv
print trimmed_mv
print trimmed_edge_mv
print hysteresis_mv
print trim_code
print trim_rail
.endc

.end
