* sg13g2_or4_1 A to X rise at one point of the kit's cell_rise table, with the comparison bench's edge and measure

* The load is a plain capacitor of the table's load index, set by the test through {load}.
vdd vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 1.031n {vdd})
xkit x a 0 0 0 vdd 0 sg13g2_or4_1
cload x 0 {load}

.control
tran 10p 3n
let half = v(vdd)[0] / 2
meas tran a_to_x trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
let or4_a_to_x_ps = a_to_x * 1e12
print or4_a_to_x_ps
.endc

.end
