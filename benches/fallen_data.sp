* X of each domino cell after its data rises and one input falls again while CLK stays high for 1 ms: MKN must hold X low and Y high

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})
vrise rise 0 pwl(0 0 1.5n 0 1.55n {vdd})
vpulse pulse 0 pwl(0 0 1.5n 0 1.55n {vdd} 3n {vdd} 3.05n 0)

* the drift takes microseconds, so the largest step is 100 ns, not the hold bench's 10 us
.tran 1n 1m 0 100n

* DOM_OR4
xdut pulse 0 0 0 clk y vdd 0 DOM_OR4
cload y 0 15f

.meas tran x_peak max v(xdut.x) from=10n to=1m
.meas tran y_least min v(y) from=10n to=1m
.meas tran dom_or4_x_rise_pct param='x_peak / vdd * 100'
.meas tran dom_or4_y_drop_pct param='(vdd - y_least) / vdd * 100'

* DOM_AND2
* A and B both rise, then A falls in one instance and B in the other, and the figures are the worse of the two.
* With B fallen, X is joined to N1 through MA and the off MB stands between them and F. X rises higher in that
* instance at every corner of the rows.
xand2_a pulse rise clk and2_a_y vdd 0 DOM_AND2
cand2_a and2_a_y 0 15f
xand2_b rise pulse clk and2_b_y vdd 0 DOM_AND2
cand2_b and2_b_y 0 15f

.meas tran and2_a_x_peak max v(xand2_a.x) from=10n to=1m
.meas tran and2_b_x_peak max v(xand2_b.x) from=10n to=1m
.meas tran and2_a_y_least min v(and2_a_y) from=10n to=1m
.meas tran and2_b_y_least min v(and2_b_y) from=10n to=1m
.meas tran dom_and2_x_rise_pct param='max(and2_a_x_peak, and2_b_x_peak) / vdd * 100'
.meas tran dom_and2_y_drop_pct param='(vdd - min(and2_a_y_least, and2_b_y_least)) / vdd * 100'

* DOM_OR4_STD
xstd pulse 0 0 0 clk std_y vdd 0 DOM_OR4_STD
cstd std_y 0 15f

.meas tran std_x_peak max v(xstd.x) from=10n to=1m
.meas tran std_y_least min v(std_y) from=10n to=1m
.meas tran dom_or4_std_x_rise_pct param='std_x_peak / vdd * 100'
.meas tran dom_or4_std_y_drop_pct param='(vdd - std_y_least) / vdd * 100'

.end
