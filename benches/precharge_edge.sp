* CLK fall to Y fall of DOM_OR4 with a slow CLK edge, after an evaluation on A, with A fallen or still high

* CLK falls in 1 ns from 100% to 0, which is 600 ps from 80% to 20%. The other edges take 31 ps from 0 to 100%.
* In the first instance A falls again before CLK does, which leaves X low with only MKN and the foot holding it.

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.031n {vdd} 4n {vdd} 5n 0)
va_low a_low 0 pwl(0 0 2n 0 2.031n {vdd} 3n {vdd} 3.031n 0)
va_high a_high 0 pwl(0 0 2n 0 2.031n {vdd})

xlow a_low 0 0 0 clk y_low vdd 0 DOM_OR4
xload_low1 low_out1 y_low vdd 0 sg13g2_inv_1
xload_low2 low_out2 y_low vdd 0 sg13g2_inv_1
xload_low3 low_out3 y_low vdd 0 sg13g2_inv_1
xload_low4 low_out4 y_low vdd 0 sg13g2_inv_1

xhigh a_high 0 0 0 clk y_high vdd 0 DOM_OR4
xload_high1 high_out1 y_high vdd 0 sg13g2_inv_1
xload_high2 high_out2 y_high vdd 0 sg13g2_inv_1
xload_high3 high_out3 y_high vdd 0 sg13g2_inv_1
xload_high4 high_out4 y_high vdd 0 sg13g2_inv_1

.control
tran 10p 7n
let vdd_level = v(vdd)[0]
let half = vdd_level / 2
meas tran data_low trig v(clk) val=$&half fall=1 targ v(y_low) val=$&half fall=1
meas tran data_high trig v(clk) val=$&half fall=1 targ v(y_high) val=$&half fall=1
meas tran y_low_before min v(y_low) from=3.5n to=4n

* Y of the first instance must still be high when CLK starts to fall, or the data-low figure means nothing.
if y_low_before < 0.9 * vdd_level
  echo "error: Y fell before CLK did, with A fallen and CLK high"
  quit 1
end

let dom_or4_precharge_data_low_ps = data_low * 1e12
let dom_or4_precharge_data_high_ps = data_high * 1e12
print dom_or4_precharge_data_low_ps dom_or4_precharge_data_high_ps
.endc

.end
