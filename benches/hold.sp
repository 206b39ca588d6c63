* Hold of X in eval-idle: each domino cell with CLK high and its function false for 1 ms, the stated standby time

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})
vhigh high 0 {vdd}

* without a largest step ngspice crawls at 1 ns through the whole millisecond
.tran 1n 1m 0 10u

* DOM_OR4
xdut 0 0 0 0 clk y vdd 0 DOM_OR4
cload y 0 15f

.meas tran x_least min v(xdut.x) from=2n to=1m
.meas tran y_most max v(y) from=2n to=1m
.meas tran dom_or4_x_droop_pct param='(vdd - x_least) / vdd * 100'
.meas tran dom_or4_y_rise_pct param='y_most / vdd * 100'

* DOM_AND2
* Every vector with the function false is held, and the figures are the worst of the three. At hot, B high with
* A low holds X lowest, as MA then has all of VDD across it. With A high, X is joined to N1 and MB has VDD less a
* threshold across it, and with both low the two off devices share VDD. The keeper holds X within 0.3 mV of VDD in
* every vector, so the least X of each comes within the first microsecond rather than at the end of the hold.
xand2_low 0 0 clk and2_low_y vdd 0 DOM_AND2
cand2_low and2_low_y 0 15f
xand2_a high 0 clk and2_a_y vdd 0 DOM_AND2
cand2_a and2_a_y 0 15f
xand2_b 0 high clk and2_b_y vdd 0 DOM_AND2
cand2_b and2_b_y 0 15f

.meas tran and2_low_x_least min v(xand2_low.x) from=2n to=1m
.meas tran and2_a_x_least min v(xand2_a.x) from=2n to=1m
.meas tran and2_b_x_least min v(xand2_b.x) from=2n to=1m
.meas tran and2_low_y_most max v(and2_low_y) from=2n to=1m
.meas tran and2_a_y_most max v(and2_a_y) from=2n to=1m
.meas tran and2_b_y_most max v(and2_b_y) from=2n to=1m
.meas tran dom_and2_x_droop_pct param='(vdd - min(min(and2_low_x_least, and2_a_x_least), and2_b_x_least)) / vdd * 100'
.meas tran dom_and2_y_rise_pct param='max(max(and2_low_y_most, and2_a_y_most), and2_b_y_most) / vdd * 100'

* DOM_OR4_STD
xstd 0 0 0 0 clk std_y vdd 0 DOM_OR4_STD
cstd std_y 0 15f

.meas tran std_x_least min v(xstd.x) from=2n to=1m
.meas tran std_y_most max v(std_y) from=2n to=1m
.meas tran dom_or4_std_x_droop_pct param='(vdd - std_x_least) / vdd * 100'
.meas tran dom_or4_std_y_rise_pct param='std_y_most / vdd * 100'

.end
