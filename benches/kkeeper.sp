* Keeper ratio of DOM_OR4: keeper over pull-down saturation current, with X forced through a source on xdut.x

xdut a 0 0 0 clk y vdd 0 DOM_OR4
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
va a 0 {vdd}
vy y 0 0
vx xdut.x 0 {vdd}

.control
* pull-down: X at VDD, CLK and A high
op
let pdn_current = -i(vx)

* keeper: X and Y at 0 V, CLK high, inputs low
alter va dc 0
alter vx dc 0
op
let keeper_current = i(vx)

let dom_or4 = keeper_current / op1.pdn_current
let dom_or4_pdn_ua = op1.pdn_current * 1e6
let dom_or4_keeper_ua = keeper_current * 1e6
print dom_or4 dom_or4_pdn_ua dom_or4_keeper_ua
.endc

.end
