* X of DOM_OR4 after A rises and falls again while CLK stays high for 1 ms: MKN must hold X low and Y high

xdut a 0 0 0 clk y vdd 0 DOM_OR4
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.05n {vdd})
va a 0 pwl(0 0 1.5n 0 1.55n {vdd} 3n {vdd} 3.05n 0)
cload y 0 15f

* the drift takes microseconds, so the largest step is 100 ns, not the hold bench's 10 us
.tran 1n 1m 0 100n

.meas tran x_peak max v(xdut.x) from=10n to=1m
.meas tran y_least min v(y) from=10n to=1m
.meas tran dom_or4_x_rise_pct param='x_peak / vdd * 100'
.meas tran dom_or4_y_drop_pct param='(vdd - y_least) / vdd * 100'

.end
