Drawn TIA return loss with its pad loads and a CTLE input as load

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibtia vdd ibtia 20u
ibctle vdd ibctle 20u

* TIA UNDER TEST
xtia padp padn outp outn ibtia vdd 0 tia

* CTLE1 AS LOAD, CODE 0, LIVE
* The load stays schematic while the TIA is drawn, so its cell file is included here.
.include $ROOT/cells/ctle.spice
xload outp outn loadp loadn 0 0 0 0 ibctle vdd 0 ctle

* PADS AND ONE AMPERE OF DIFFERENTIAL LOOP CURRENT
cpadp padp 0 200f
cpadn padn 0 200f
idrivep 0 padp dc 0 ac 1
idriven 0 padn dc 0 ac 1 180

.control
ac dec 40 10meg 1g
let zdiff = v(padp) - v(padn)
let gamma = (zdiff - 100) / (zdiff + 100)
let rl = -20 * log10(mag(gamma))
let return_loss_db = vecmin(rl)
print return_loss_db
.endc

.end
