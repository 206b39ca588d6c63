* Hold of X in eval-idle: DOM_OR4 with CLK high and every data input low for 1 ms, the stated standby time

xdut 0 0 0 0 clk y vdd 0 DOM_OR4
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})
cload y 0 15f

* without a largest step ngspice crawls at 1 ns through the whole millisecond
.tran 1n 1m 0 10u

.meas tran x_least min v(xdut.x) from=2n to=1m
.meas tran y_most max v(y) from=2n to=1m
.meas tran dom_or4_x_droop_pct param='(vdd - x_least) / vdd * 100'
.meas tran dom_or4_y_rise_pct param='y_most / vdd * 100'

.end
