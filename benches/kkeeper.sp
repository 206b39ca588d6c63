* Keeper ratio of each domino cell: keeper over pull-down saturation current, with X forced through a source on it

vdd vdd 0 {vdd}
vclk clk 0 {vdd}

* Every cell below has its own sources and its own control block, so that its part runs alone after the two
* lines above (blade check measures one cell so). Each block names its first plot, whose number depends on the
* blocks that ran before it.

* DOM_OR4
xdut a 0 0 0 clk y vdd 0 DOM_OR4
va a 0 {vdd}
vy y 0 0
vx xdut.x 0 {vdd}

.control
* pull-down: X at VDD, CLK and A high
op
let pdn_current = -i(vx)
set or4_pdn = $curplot

* keeper: X and Y at 0 V, CLK high, inputs low
alter va dc 0
alter vx dc 0
op
let keeper_current = i(vx)

let dom_or4 = keeper_current / {$or4_pdn}.pdn_current
let dom_or4_pdn_ua = {$or4_pdn}.pdn_current * 1e6
let dom_or4_keeper_ua = keeper_current * 1e6
print dom_or4 dom_or4_pdn_ua dom_or4_keeper_ua
.endc

* DOM_AND2
xand2 and2_a and2_b clk and2_y vdd 0 DOM_AND2
vand2_a and2_a 0 {vdd}
vand2_b and2_b 0 {vdd}
vand2_y and2_y 0 0
vand2_x xand2.x 0 {vdd}

.control
* pull-down: X at VDD, CLK, A and B high
op
let pdn_current = -i(vand2_x)
set and2_pdn = $curplot

* keeper: X and Y at 0 V, CLK high, inputs low
alter vand2_a dc 0
alter vand2_b dc 0
alter vand2_x dc 0
op
let keeper_current = i(vand2_x)

let dom_and2 = keeper_current / {$and2_pdn}.pdn_current
let dom_and2_pdn_ua = {$and2_pdn}.pdn_current * 1e6
let dom_and2_keeper_ua = keeper_current * 1e6
print dom_and2 dom_and2_pdn_ua dom_and2_keeper_ua
.endc

* DOM_OR4_STD
xstd std_a 0 0 0 clk std_y vdd 0 DOM_OR4_STD
vstd_a std_a 0 {vdd}
vstd_y std_y 0 0
vstd_x xstd.x 0 {vdd}

.control
* pull-down: X at VDD, CLK and A high
op
let pdn_current = -i(vstd_x)
set std_pdn = $curplot

* keeper: X and Y at 0 V, CLK high, inputs low
alter vstd_a dc 0
alter vstd_x dc 0
op
let keeper_current = i(vstd_x)

let dom_or4_std = keeper_current / {$std_pdn}.pdn_current
let dom_or4_std_pdn_ua = {$std_pdn}.pdn_current * 1e6
let dom_or4_std_keeper_ua = keeper_current * 1e6
print dom_or4_std dom_or4_std_pdn_ua dom_or4_std_keeper_ua
.endc

.end
