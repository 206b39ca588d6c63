* Capacitance of X and of N1 of DOM_AND2 as the charge-sharing bench leaves them before A rises

* X is held at VDD and N1 at VSS, with CLK high and A and B low. Both carry the same AC source, so that the
* capacitance between them, whose charge stays inside the shared node, counts in neither figure.

vdd vdd 0 {vdd}
vclk clk 0 {vdd}
xdut 0 0 clk y vdd 0 DOM_AND2
cload y 0 15f
vx xdut.x 0 dc {vdd} ac 1
vn1 xdut.n1 0 dc 0 ac 1

.control
ac dec 1 10meg 100meg
let x_ff = -imag(i(vx)) / (2 * pi * frequency) * 1e15
let n1_ff = -imag(i(vn1)) / (2 * pi * frequency) * 1e15
let x_ff_low = real(x_ff[0])
let x_ff_high = real(x_ff[1])
let n1_ff_low = real(n1_ff[0])
let n1_ff_high = real(n1_ff[1])
print x_ff_low x_ff_high n1_ff_low n1_ff_high
.endc

.end
