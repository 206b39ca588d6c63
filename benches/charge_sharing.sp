* Charge sharing in DOM_AND2: A rises with CLK high and B low, after a cycle that left N1 discharged

* The first evaluation, with A and B high, discharges X, N1 and F. A falls before CLK does, as a domino output
* falls in precharge, and B stays high through the precharge. MKN shares X's charge with F and N1 until Y falls,
* and B's falling edge, before CLK rises, pulls N1 back to VSS or below it. A rises 1 ns after CLK, so that X
* shares its charge with N1 and only the keeper restores it. Every edge takes 31 ps from 0 to 100%.

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.031n {vdd} 4n {vdd} 4.031n 0 7n 0 7.031n {vdd})
va a 0 pwl(0 0 1.5n 0 1.531n {vdd} 3n {vdd} 3.031n 0 8n 0 8.031n {vdd})
vb b 0 pwl(0 0 1.5n 0 1.531n {vdd} 6n {vdd} 6.031n 0)

xdut a b clk y vdd 0 DOM_AND2
cload y 0 15f

.control
* A 2 ps step stops ngspice with 'Timestep too small' at B's falling edge on the extracted cell at some corners.
* 5 ps ran at every corner tried, and its figures lie within 1% of those of a 0.5 ps step.
tran 5p 12n
let vdd_level = v(vdd)[0]
let end_time = time[length(time) - 1]

* An aborted transient still reaches the lines below, so it must stop here before any figure is printed.
if end_time < 12n
  echo "error: the transient stopped before 12 ns"
  quit 1
end

meas tran x_before find v(xdut.x) at=7.9n
meas tran n1_before find v(xdut.n1) at=7.9n
meas tran x_least min v(xdut.x) from=8n to=12n
meas tran y_most max v(y) from=8n to=12n

* X must be precharged and N1 still discharged when A rises, or the figures mean nothing.
if x_before < 0.9 * vdd_level
  echo "error: X was not precharged before A rose"
  quit 1
end
if n1_before > 0.1 * vdd_level
  echo "error: N1 was not discharged before A rose"
  quit 1
end

let dom_and2_y_rise_pct = y_most / vdd_level * 100
let dom_and2_x_least_mv = x_least * 1000
let dom_and2_x_droop_pct = (vdd_level - x_least) / vdd_level * 100
print dom_and2_y_rise_pct dom_and2_x_least_mv dom_and2_x_droop_pct
.endc

.end
