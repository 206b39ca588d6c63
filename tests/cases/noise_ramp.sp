* Second source of the noise margin: the data inputs of DOM_OR4 and DOM_OR4_STD ramp from 0 V to VDD in 1 us with CLK high

vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vramp ramp 0 pwl(0 0 10n 0 1.01u {vdd})

xor4 ramp ramp ramp ramp clk or4_y vdd 0 DOM_OR4
xstd ramp ramp ramp ramp clk std_y vdd 0 DOM_OR4_STD
.ic v(xor4.x)={vdd} v(or4_y)=0 v(xstd.x)={vdd} v(std_y)=0

* The largest step is stated, because ngspice takes the print step of 0.1 ns as its largest one and then needs 4 s.
* A 1 ns step moved the two margins by 0.07 and 0.29 mV at typ.
.tran 0.1n 1.02u 0 1n
.meas tran dom_or4_ramp_v find v(ramp) when v(or4_y)='vdd/2' rise=1
.meas tran dom_or4_std_ramp_v find v(ramp) when v(std_y)='vdd/2' rise=1

.end
