* DOM_OR4 beside sg13g2_or4_1 and DOM_AND2 beside sg13g2_and2_1: delays of every input at a load of four sg13g2_inv_1, and standby leakage per state

* TIMING
* Every edge is 31 ps from 0 to 100%, which is 18.6 ps from 20% to 80%, the least slew index of the kit's Liberty.
* CLK rises with the data low, the data rises, CLK falls with the data still high and rises again with it high.
* Each data input has its own instance of each cell, named by that input. In DOM_OR4 and sg13g2_or4_1 the other inputs
* are low. In DOM_AND2 and sg13g2_and2_1 the other input is high throughout, the precharge before included, as a real
* cycle leaves it, so B of DOM_AND2 rises onto an inner node that A has charged.

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 1.031n {vdd} 3n {vdd} 3.031n 0 4n 0 4.031n {vdd})
vdata data 0 pwl(0 0 2n 0 2.031n {vdd})

.subckt fo4 in sup
xload1 out1 in sup 0 sg13g2_inv_1
xload2 out2 in sup 0 sg13g2_inv_1
xload3 out3 in sup 0 sg13g2_inv_1
xload4 out4 in sup 0 sg13g2_inv_1
.ends

xdut_a data 0 0 0 clk y_a vdd 0 DOM_OR4
xdut_b 0 data 0 0 clk y_b vdd 0 DOM_OR4
xdut_c 0 0 data 0 clk y_c vdd 0 DOM_OR4
xdut_d 0 0 0 data clk y_d vdd 0 DOM_OR4
xfo4_y_a y_a vdd fo4
xfo4_y_b y_b vdd fo4
xfo4_y_c y_c vdd fo4
xfo4_y_d y_d vdd fo4

xkit_a x_a data 0 0 0 vdd 0 sg13g2_or4_1
xkit_b x_b 0 data 0 0 vdd 0 sg13g2_or4_1
xkit_c x_c 0 0 data 0 vdd 0 sg13g2_or4_1
xkit_d x_d 0 0 0 data vdd 0 sg13g2_or4_1
xfo4_x_a x_a vdd fo4
xfo4_x_b x_b vdd fo4
xfo4_x_c x_c vdd fo4
xfo4_x_d x_d vdd fo4

xdut_and2_a data vdd clk y_and2_a vdd 0 DOM_AND2
xdut_and2_b vdd data clk y_and2_b vdd 0 DOM_AND2
xfo4_y_and2_a y_and2_a vdd fo4
xfo4_y_and2_b y_and2_b vdd fo4

xkit_and2_a x_and2_a data vdd vdd 0 sg13g2_and2_1
xkit_and2_b x_and2_b vdd data vdd 0 sg13g2_and2_1
xfo4_x_and2_a x_and2_a vdd fo4
xfo4_x_and2_b x_and2_b vdd fo4

* The operating point that starts the transient also starts the leakage states. Without a start level here, DOM_AND2's X
* sent the solver into gmin stepping, which drops every node set below and lost eval-idle in all four of its instances.
.nodeset v(xdut_a.x)={vdd} v(y_a)=0 v(xdut_b.x)={vdd} v(y_b)=0 v(xdut_c.x)={vdd} v(y_c)=0 v(xdut_d.x)={vdd} v(y_d)=0
.nodeset v(xdut_and2_a.x)={vdd} v(y_and2_a)=0 v(xdut_and2_b.x)={vdd} v(y_and2_b)=0
* At 0.9 V the kit gates' outputs did the same, and eval-idle of DOM_OR4 and DOM_AND2 settled discharged, so they start
* low, as the data leaves them.
.nodeset v(x_a)=0 v(x_b)=0 v(x_c)=0 v(x_d)=0 v(x_and2_a)=0 v(x_and2_b)=0

* LEAKAGE STATES
* Each instance has its own supply and input sources, so that its power can be summed source by source.
* Instance names give the levels of A, B, C and D in that order.

.subckt kit_state pa=0 pb=0 pc=0 pd=0
vsup sup 0 {vdd}
va a 0 {pa * vdd}
vb b 0 {pb * vdd}
vc c 0 {pc * vdd}
vd d 0 {pd * vdd}
xcell x a b c d sup 0 sg13g2_or4_1
.ends

.subckt dom_state pclk=0 pa=0 pb=0 pc=0 pd=0
vsup sup 0 {vdd}
vclk clk 0 {pclk * vdd}
va a 0 {pa * vdd}
vb b 0 {pb * vdd}
vc c 0 {pc * vdd}
vd d 0 {pd * vdd}
xcell a b c d clk y sup 0 DOM_OR4
.ends

xk0000 kit_state pa=0 pb=0 pc=0 pd=0
xk0001 kit_state pa=0 pb=0 pc=0 pd=1
xk0010 kit_state pa=0 pb=0 pc=1 pd=0
xk0011 kit_state pa=0 pb=0 pc=1 pd=1
xk0100 kit_state pa=0 pb=1 pc=0 pd=0
xk0101 kit_state pa=0 pb=1 pc=0 pd=1
xk0110 kit_state pa=0 pb=1 pc=1 pd=0
xk0111 kit_state pa=0 pb=1 pc=1 pd=1
xk1000 kit_state pa=1 pb=0 pc=0 pd=0
xk1001 kit_state pa=1 pb=0 pc=0 pd=1
xk1010 kit_state pa=1 pb=0 pc=1 pd=0
xk1011 kit_state pa=1 pb=0 pc=1 pd=1
xk1100 kit_state pa=1 pb=1 pc=0 pd=0
xk1101 kit_state pa=1 pb=1 pc=0 pd=1
xk1110 kit_state pa=1 pb=1 pc=1 pd=0
xk1111 kit_state pa=1 pb=1 pc=1 pd=1

* precharge: CLK low, the clock stopped in standby, and any data
xp0000 dom_state pclk=0 pa=0 pb=0 pc=0 pd=0
xp0001 dom_state pclk=0 pa=0 pb=0 pc=0 pd=1
xp0010 dom_state pclk=0 pa=0 pb=0 pc=1 pd=0
xp0011 dom_state pclk=0 pa=0 pb=0 pc=1 pd=1
xp0100 dom_state pclk=0 pa=0 pb=1 pc=0 pd=0
xp0101 dom_state pclk=0 pa=0 pb=1 pc=0 pd=1
xp0110 dom_state pclk=0 pa=0 pb=1 pc=1 pd=0
xp0111 dom_state pclk=0 pa=0 pb=1 pc=1 pd=1
xp1000 dom_state pclk=0 pa=1 pb=0 pc=0 pd=0
xp1001 dom_state pclk=0 pa=1 pb=0 pc=0 pd=1
xp1010 dom_state pclk=0 pa=1 pb=0 pc=1 pd=0
xp1011 dom_state pclk=0 pa=1 pb=0 pc=1 pd=1
xp1100 dom_state pclk=0 pa=1 pb=1 pc=0 pd=0
xp1101 dom_state pclk=0 pa=1 pb=1 pc=0 pd=1
xp1110 dom_state pclk=0 pa=1 pb=1 pc=1 pd=0
xp1111 dom_state pclk=0 pa=1 pb=1 pc=1 pd=1

* evaluated: CLK high with at least one path on
xe0001 dom_state pclk=1 pa=0 pb=0 pc=0 pd=1
xe0010 dom_state pclk=1 pa=0 pb=0 pc=1 pd=0
xe0011 dom_state pclk=1 pa=0 pb=0 pc=1 pd=1
xe0100 dom_state pclk=1 pa=0 pb=1 pc=0 pd=0
xe0101 dom_state pclk=1 pa=0 pb=1 pc=0 pd=1
xe0110 dom_state pclk=1 pa=0 pb=1 pc=1 pd=0
xe0111 dom_state pclk=1 pa=0 pb=1 pc=1 pd=1
xe1000 dom_state pclk=1 pa=1 pb=0 pc=0 pd=0
xe1001 dom_state pclk=1 pa=1 pb=0 pc=0 pd=1
xe1010 dom_state pclk=1 pa=1 pb=0 pc=1 pd=0
xe1011 dom_state pclk=1 pa=1 pb=0 pc=1 pd=1
xe1100 dom_state pclk=1 pa=1 pb=1 pc=0 pd=0
xe1101 dom_state pclk=1 pa=1 pb=1 pc=0 pd=1
xe1110 dom_state pclk=1 pa=1 pb=1 pc=1 pd=0
xe1111 dom_state pclk=1 pa=1 pb=1 pc=1 pd=1

* Eval-idle and discharged have the same inputs and differ only by the node set that starts the operating point.
* The discharged state is the one that A leaves behind when it falls with CLK high, with X held low by MKN.
* Every instance starts the operating point from its own X and Y, because one that needs gmin stepping can
* lose a start level and settle in the other state of eval-idle or discharged.
xidle dom_state pclk=1
xdischarged dom_state pclk=1

* DOM_AND2 and sg13g2_and2_1, instance names giving A and B. With CLK high, every vector but 11 leaves the function false,
* so each of them is run both as eval-idle (X high) and as discharged (X low, held by MKN).
.subckt and2_state pa=0 pb=0
vsup sup 0 {vdd}
va a 0 {pa * vdd}
vb b 0 {pb * vdd}
xcell x a b sup 0 sg13g2_and2_1
.ends

.subckt dom_and2_state pclk=0 pa=0 pb=0
vsup sup 0 {vdd}
vclk clk 0 {pclk * vdd}
va a 0 {pa * vdd}
vb b 0 {pb * vdd}
xcell a b clk y sup 0 DOM_AND2
.ends

xk2_00 and2_state pa=0 pb=0
xk2_01 and2_state pa=0 pb=1
xk2_10 and2_state pa=1 pb=0
xk2_11 and2_state pa=1 pb=1
xp2_00 dom_and2_state pclk=0 pa=0 pb=0
xp2_01 dom_and2_state pclk=0 pa=0 pb=1
xp2_10 dom_and2_state pclk=0 pa=1 pb=0
xp2_11 dom_and2_state pclk=0 pa=1 pb=1
xe2_11 dom_and2_state pclk=1 pa=1 pb=1
xi2_00 dom_and2_state pclk=1 pa=0 pb=0
xi2_01 dom_and2_state pclk=1 pa=0 pb=1
xi2_10 dom_and2_state pclk=1 pa=1 pb=0
xd2_00 dom_and2_state pclk=1 pa=0 pb=0
xd2_01 dom_and2_state pclk=1 pa=0 pb=1
xd2_10 dom_and2_state pclk=1 pa=1 pb=0
.nodeset v(xp2_00.xcell.x)={vdd} v(xp2_00.y)=0
.nodeset v(xp2_01.xcell.x)={vdd} v(xp2_01.y)=0
.nodeset v(xp2_10.xcell.x)={vdd} v(xp2_10.y)=0
.nodeset v(xp2_11.xcell.x)={vdd} v(xp2_11.y)=0
.nodeset v(xe2_11.xcell.x)=0 v(xe2_11.y)={vdd}
.nodeset v(xi2_00.xcell.x)={vdd} v(xi2_00.y)=0
.nodeset v(xi2_01.xcell.x)={vdd} v(xi2_01.y)=0
.nodeset v(xi2_10.xcell.x)={vdd} v(xi2_10.y)=0
.nodeset v(xd2_00.xcell.x)=0 v(xd2_00.y)={vdd}
.nodeset v(xd2_01.xcell.x)=0 v(xd2_01.y)={vdd}
.nodeset v(xd2_10.xcell.x)=0 v(xd2_10.y)={vdd}
.nodeset v(xidle.xcell.x)={vdd} v(xidle.y)=0
.nodeset v(xdischarged.xcell.x)=0 v(xdischarged.y)={vdd}
.nodeset v(xp0000.xcell.x)={vdd} v(xp0000.y)=0
.nodeset v(xp0001.xcell.x)={vdd} v(xp0001.y)=0
.nodeset v(xp0010.xcell.x)={vdd} v(xp0010.y)=0
.nodeset v(xp0011.xcell.x)={vdd} v(xp0011.y)=0
.nodeset v(xp0100.xcell.x)={vdd} v(xp0100.y)=0
.nodeset v(xp0101.xcell.x)={vdd} v(xp0101.y)=0
.nodeset v(xp0110.xcell.x)={vdd} v(xp0110.y)=0
.nodeset v(xp0111.xcell.x)={vdd} v(xp0111.y)=0
.nodeset v(xp1000.xcell.x)={vdd} v(xp1000.y)=0
.nodeset v(xp1001.xcell.x)={vdd} v(xp1001.y)=0
.nodeset v(xp1010.xcell.x)={vdd} v(xp1010.y)=0
.nodeset v(xp1011.xcell.x)={vdd} v(xp1011.y)=0
.nodeset v(xp1100.xcell.x)={vdd} v(xp1100.y)=0
.nodeset v(xp1101.xcell.x)={vdd} v(xp1101.y)=0
.nodeset v(xp1110.xcell.x)={vdd} v(xp1110.y)=0
.nodeset v(xp1111.xcell.x)={vdd} v(xp1111.y)=0
.nodeset v(xe0001.xcell.x)=0 v(xe0001.y)={vdd}
.nodeset v(xe0010.xcell.x)=0 v(xe0010.y)={vdd}
.nodeset v(xe0011.xcell.x)=0 v(xe0011.y)={vdd}
.nodeset v(xe0100.xcell.x)=0 v(xe0100.y)={vdd}
.nodeset v(xe0101.xcell.x)=0 v(xe0101.y)={vdd}
.nodeset v(xe0110.xcell.x)=0 v(xe0110.y)={vdd}
.nodeset v(xe0111.xcell.x)=0 v(xe0111.y)={vdd}
.nodeset v(xe1000.xcell.x)=0 v(xe1000.y)={vdd}
.nodeset v(xe1001.xcell.x)=0 v(xe1001.y)={vdd}
.nodeset v(xe1010.xcell.x)=0 v(xe1010.y)={vdd}
.nodeset v(xe1011.xcell.x)=0 v(xe1011.y)={vdd}
.nodeset v(xe1100.xcell.x)=0 v(xe1100.y)={vdd}
.nodeset v(xe1101.xcell.x)=0 v(xe1101.y)={vdd}
.nodeset v(xe1110.xcell.x)=0 v(xe1110.y)={vdd}
.nodeset v(xe1111.xcell.x)=0 v(xe1111.y)={vdd}

.control

* STANDBY LEAKAGE
op
let high = 0.9
let low = 0.1
let wrong = 0

let kit_leak = vector(16)
let position = 0
foreach state 0000 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111
  let or4_leak_{$state}_pw = -1e12 * (v(xk{$state}.sup) * i(v.xk{$state}.vsup) + v(xk{$state}.a) * i(v.xk{$state}.va) + v(xk{$state}.b) * i(v.xk{$state}.vb) + v(xk{$state}.c) * i(v.xk{$state}.vc) + v(xk{$state}.d) * i(v.xk{$state}.vd))
  let kit_leak[position] = or4_leak_{$state}_pw
  let position = position + 1
end

* Every DOM_OR4 instance is checked for the state that it settled in, before any of its figures is printed.
let precharge_leak = vector(16)
let x_least = 1
let y_most = 0
let position = 0
foreach state 0000 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111
  let dom_or4_precharge_leak_{$state}_pw = -1e12 * (v(xp{$state}.sup) * i(v.xp{$state}.vsup) + v(xp{$state}.clk) * i(v.xp{$state}.vclk) + v(xp{$state}.a) * i(v.xp{$state}.va) + v(xp{$state}.b) * i(v.xp{$state}.vb) + v(xp{$state}.c) * i(v.xp{$state}.vc) + v(xp{$state}.d) * i(v.xp{$state}.vd))
  let precharge_leak[position] = dom_or4_precharge_leak_{$state}_pw
  let position = position + 1
  let x_level = v(xp{$state}.xcell.x) / v(xp{$state}.sup)
  let y_level = v(xp{$state}.y) / v(xp{$state}.sup)
  if x_level < high | y_level > low
    echo "error: DOM_OR4 precharge $state settled with X at $&x_level and Y at $&y_level of VDD, not X high and Y low"
    let wrong = wrong + 1
  end
  let x_least = min(x_least, x_level)
  let y_most = max(y_most, y_level)
end
let dom_or4_precharge_x_least_mv = x_least * v(vdd) * 1000
let dom_or4_precharge_y_most_mv = y_most * v(vdd) * 1000

let evaluated_leak = vector(15)
let x_most = 0
let y_least = 1
let position = 0
foreach state 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111
  let dom_or4_evaluated_leak_{$state}_pw = -1e12 * (v(xe{$state}.sup) * i(v.xe{$state}.vsup) + v(xe{$state}.clk) * i(v.xe{$state}.vclk) + v(xe{$state}.a) * i(v.xe{$state}.va) + v(xe{$state}.b) * i(v.xe{$state}.vb) + v(xe{$state}.c) * i(v.xe{$state}.vc) + v(xe{$state}.d) * i(v.xe{$state}.vd))
  let evaluated_leak[position] = dom_or4_evaluated_leak_{$state}_pw
  let position = position + 1
  let x_level = v(xe{$state}.xcell.x) / v(xe{$state}.sup)
  let y_level = v(xe{$state}.y) / v(xe{$state}.sup)
  if x_level > low | y_level < high
    echo "error: DOM_OR4 evaluated $state settled with X at $&x_level and Y at $&y_level of VDD, not X low and Y high"
    let wrong = wrong + 1
  end
  let x_most = max(x_most, x_level)
  let y_least = min(y_least, y_level)
end
let dom_or4_evaluated_x_most_mv = x_most * v(vdd) * 1000
let dom_or4_evaluated_y_least_mv = y_least * v(vdd) * 1000

foreach state idle discharged
  let {$state}_leak = -1e12 * (v(x{$state}.sup) * i(v.x{$state}.vsup) + v(x{$state}.clk) * i(v.x{$state}.vclk))
  let {$state}_x_level = v(x{$state}.xcell.x) / v(x{$state}.sup)
  let {$state}_y_level = v(x{$state}.y) / v(x{$state}.sup)
end
if idle_x_level < high | idle_y_level > low
  echo "error: DOM_OR4 eval-idle settled with X at $&idle_x_level and Y at $&idle_y_level of VDD, not X high and Y low"
  let wrong = wrong + 1
end
if discharged_x_level > low | discharged_y_level < high
  echo "error: DOM_OR4 discharged settled with X at $&discharged_x_level and Y at $&discharged_y_level of VDD, not X low and Y high"
  let wrong = wrong + 1
end

* DOM_AND2, checked the same way
let and2_leak = vector(4)
let position = 0
foreach state 00 01 10 11
  let and2_leak_{$state}_pw = -1e12 * (v(xk2_{$state}.sup) * i(v.xk2_{$state}.vsup) + v(xk2_{$state}.a) * i(v.xk2_{$state}.va) + v(xk2_{$state}.b) * i(v.xk2_{$state}.vb))
  let and2_leak[position] = and2_leak_{$state}_pw
  let position = position + 1
end

let wrong_and2 = 0
let and2_precharge_leak = vector(4)
let and2_x_least = 1
let and2_y_most = 0
let position = 0
foreach state 00 01 10 11
  let dom_and2_precharge_leak_{$state}_pw = -1e12 * (v(xp2_{$state}.sup) * i(v.xp2_{$state}.vsup) + v(xp2_{$state}.clk) * i(v.xp2_{$state}.vclk) + v(xp2_{$state}.a) * i(v.xp2_{$state}.va) + v(xp2_{$state}.b) * i(v.xp2_{$state}.vb))
  let and2_precharge_leak[position] = dom_and2_precharge_leak_{$state}_pw
  let position = position + 1
  let x_level = v(xp2_{$state}.xcell.x) / v(xp2_{$state}.sup)
  let y_level = v(xp2_{$state}.y) / v(xp2_{$state}.sup)
  if x_level < high | y_level > low
    echo "error: DOM_AND2 precharge $state settled with X at $&x_level and Y at $&y_level of VDD, not X high and Y low"
    let wrong_and2 = wrong_and2 + 1
  end
  let and2_x_least = min(and2_x_least, x_level)
  let and2_y_most = max(and2_y_most, y_level)
end
let dom_and2_precharge_x_least_mv = and2_x_least * v(vdd) * 1000
let dom_and2_precharge_y_most_mv = and2_y_most * v(vdd) * 1000

let dom_and2_evaluated_leak_11_pw = -1e12 * (v(xe2_11.sup) * i(v.xe2_11.vsup) + v(xe2_11.clk) * i(v.xe2_11.vclk) + v(xe2_11.a) * i(v.xe2_11.va) + v(xe2_11.b) * i(v.xe2_11.vb))
let and2_evaluated_x_level = v(xe2_11.xcell.x) / v(xe2_11.sup)
let and2_evaluated_y_level = v(xe2_11.y) / v(xe2_11.sup)
if and2_evaluated_x_level > low | and2_evaluated_y_level < high
  echo "error: DOM_AND2 evaluated 11 settled with X at $&and2_evaluated_x_level and Y at $&and2_evaluated_y_level of VDD, not X low and Y high"
  let wrong_and2 = wrong_and2 + 1
end

let and2_idle_leak = vector(3)
let and2_idle_x_least = 1
let and2_idle_y_most = 0
let position = 0
foreach state 00 01 10
  let dom_and2_eval_idle_leak_{$state}_pw = -1e12 * (v(xi2_{$state}.sup) * i(v.xi2_{$state}.vsup) + v(xi2_{$state}.clk) * i(v.xi2_{$state}.vclk) + v(xi2_{$state}.a) * i(v.xi2_{$state}.va) + v(xi2_{$state}.b) * i(v.xi2_{$state}.vb))
  let and2_idle_leak[position] = dom_and2_eval_idle_leak_{$state}_pw
  let position = position + 1
  let x_level = v(xi2_{$state}.xcell.x) / v(xi2_{$state}.sup)
  let y_level = v(xi2_{$state}.y) / v(xi2_{$state}.sup)
  if x_level < high | y_level > low
    echo "error: DOM_AND2 eval-idle $state settled with X at $&x_level and Y at $&y_level of VDD, not X high and Y low"
    let wrong_and2 = wrong_and2 + 1
  end
  let and2_idle_x_least = min(and2_idle_x_least, x_level)
  let and2_idle_y_most = max(and2_idle_y_most, y_level)
end

let and2_discharged_leak = vector(3)
let and2_discharged_x_most = 0
let and2_discharged_y_least = 1
let position = 0
foreach state 00 01 10
  let dom_and2_discharged_leak_{$state}_pw = -1e12 * (v(xd2_{$state}.sup) * i(v.xd2_{$state}.vsup) + v(xd2_{$state}.clk) * i(v.xd2_{$state}.vclk) + v(xd2_{$state}.a) * i(v.xd2_{$state}.va) + v(xd2_{$state}.b) * i(v.xd2_{$state}.vb))
  let and2_discharged_leak[position] = dom_and2_discharged_leak_{$state}_pw
  let position = position + 1
  let x_level = v(xd2_{$state}.xcell.x) / v(xd2_{$state}.sup)
  let y_level = v(xd2_{$state}.y) / v(xd2_{$state}.sup)
  if x_level > low | y_level < high
    echo "error: DOM_AND2 discharged $state settled with X at $&x_level and Y at $&y_level of VDD, not X low and Y high"
    let wrong_and2 = wrong_and2 + 1
  end
  let and2_discharged_x_most = max(and2_discharged_x_most, x_level)
  let and2_discharged_y_least = min(and2_discharged_y_least, y_level)
end

* A wrong state ends the run here with an error, so none of its leakage figures is printed.
if wrong > 0
  echo "error: DOM_OR4 leakage instances in the wrong state: $&wrong"
end
if wrong_and2 > 0
  echo "error: DOM_AND2 leakage instances in the wrong state: $&wrong_and2"
end
if wrong + wrong_and2 > 0
  quit 1
end

let or4_leak_mean_pw = mean(kit_leak)
let or4_leak_worst_pw = vecmax(kit_leak)
let dom_or4_precharge_leak_pw = vecmax(precharge_leak)
let dom_or4_precharge_leak_mean_pw = mean(precharge_leak)
let dom_or4_precharge_leak_ratio = dom_or4_precharge_leak_pw / or4_leak_mean_pw
let dom_or4_evaluated_leak_pw = vecmax(evaluated_leak)
let dom_or4_eval_idle_leak_pw = idle_leak
let dom_or4_discharged_leak_pw = discharged_leak
let dom_or4_eval_idle_x_mv = idle_x_level * v(vdd) * 1000
let dom_or4_eval_idle_y_mv = idle_y_level * v(vdd) * 1000
let dom_or4_discharged_x_mv = discharged_x_level * v(vdd) * 1000
let dom_or4_discharged_y_mv = discharged_y_level * v(vdd) * 1000

let and2_leak_mean_pw = mean(and2_leak)
let and2_leak_worst_pw = vecmax(and2_leak)
let dom_and2_precharge_leak_pw = vecmax(and2_precharge_leak)
let dom_and2_precharge_leak_mean_pw = mean(and2_precharge_leak)
let dom_and2_precharge_leak_ratio = dom_and2_precharge_leak_pw / and2_leak_mean_pw
let dom_and2_evaluated_leak_pw = dom_and2_evaluated_leak_11_pw
let dom_and2_eval_idle_leak_pw = vecmax(and2_idle_leak)
let dom_and2_discharged_leak_pw = vecmax(and2_discharged_leak)
let dom_and2_evaluated_x_mv = and2_evaluated_x_level * v(vdd) * 1000
let dom_and2_evaluated_y_mv = and2_evaluated_y_level * v(vdd) * 1000
let dom_and2_eval_idle_x_least_mv = and2_idle_x_least * v(vdd) * 1000
let dom_and2_eval_idle_y_most_mv = and2_idle_y_most * v(vdd) * 1000
let dom_and2_discharged_x_most_mv = and2_discharged_x_most * v(vdd) * 1000
let dom_and2_discharged_y_least_mv = and2_discharged_y_least * v(vdd) * 1000

* DELAYS
* Every input is printed. blade.speed, the bench's post script, picks the slowest of each cell and sets it against the
* slowest of the kit gate.
tran 10p 5n
let half = v(vdd)[0] / 2
foreach input a b c d
  meas tran or4_{$input}_to_y trig v(data) val=$&half rise=1 targ v(y_{$input}) val=$&half rise=1 td=1.5n
  meas tran or4_clk_to_y_{$input} trig v(clk) val=$&half rise=2 targ v(y_{$input}) val=$&half rise=1 td=3.5n
  meas tran or4_precharge_{$input} trig v(clk) val=$&half fall=1 targ v(y_{$input}) val=$&half fall=1 td=2.5n
  meas tran or4_{$input}_to_x trig v(data) val=$&half rise=1 targ v(x_{$input}) val=$&half rise=1 td=1.5n
end
foreach input a b
  meas tran and2_{$input}_to_y trig v(data) val=$&half rise=1 targ v(y_and2_{$input}) val=$&half rise=1 td=1.5n
  meas tran and2_clk_to_y_{$input} trig v(clk) val=$&half rise=2 targ v(y_and2_{$input}) val=$&half rise=1 td=3.5n
  meas tran and2_precharge_{$input} trig v(clk) val=$&half fall=1 targ v(y_and2_{$input}) val=$&half fall=1 td=2.5n
  meas tran and2_{$input}_to_x trig v(data) val=$&half rise=1 targ v(x_and2_{$input}) val=$&half rise=1 td=1.5n
end

setplot op1
foreach input a b c d
  let dom_or4_{$input}_to_y_ps = tran1.or4_{$input}_to_y * 1e12
  let dom_or4_clk_to_y_{$input}_ps = tran1.or4_clk_to_y_{$input} * 1e12
  let dom_or4_precharge_{$input}_ps = tran1.or4_precharge_{$input} * 1e12
  let or4_{$input}_to_x_ps = tran1.or4_{$input}_to_x * 1e12
end
foreach input a b
  let dom_and2_{$input}_to_y_ps = tran1.and2_{$input}_to_y * 1e12
  let dom_and2_clk_to_y_{$input}_ps = tran1.and2_clk_to_y_{$input} * 1e12
  let dom_and2_precharge_{$input}_ps = tran1.and2_precharge_{$input} * 1e12
  let and2_{$input}_to_x_ps = tran1.and2_{$input}_to_x * 1e12
end

* FIGURES
foreach input a b c d
  print dom_or4_{$input}_to_y_ps dom_or4_clk_to_y_{$input}_ps dom_or4_precharge_{$input}_ps or4_{$input}_to_x_ps
end
print or4_leak_mean_pw or4_leak_worst_pw dom_or4_precharge_leak_pw dom_or4_precharge_leak_mean_pw dom_or4_precharge_leak_ratio
print dom_or4_eval_idle_leak_pw dom_or4_evaluated_leak_pw dom_or4_discharged_leak_pw
print dom_or4_precharge_x_least_mv dom_or4_precharge_y_most_mv dom_or4_evaluated_x_most_mv dom_or4_evaluated_y_least_mv
print dom_or4_eval_idle_x_mv dom_or4_eval_idle_y_mv dom_or4_discharged_x_mv dom_or4_discharged_y_mv
foreach state 0000 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111
  print or4_leak_{$state}_pw dom_or4_precharge_leak_{$state}_pw
end
foreach state 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111
  print dom_or4_evaluated_leak_{$state}_pw
end
foreach input a b
  print dom_and2_{$input}_to_y_ps dom_and2_clk_to_y_{$input}_ps dom_and2_precharge_{$input}_ps and2_{$input}_to_x_ps
end
print and2_leak_mean_pw and2_leak_worst_pw dom_and2_precharge_leak_pw dom_and2_precharge_leak_mean_pw dom_and2_precharge_leak_ratio
print dom_and2_eval_idle_leak_pw dom_and2_evaluated_leak_pw dom_and2_discharged_leak_pw
print dom_and2_precharge_x_least_mv dom_and2_precharge_y_most_mv dom_and2_evaluated_x_mv dom_and2_evaluated_y_mv
print dom_and2_eval_idle_x_least_mv dom_and2_eval_idle_y_most_mv dom_and2_discharged_x_most_mv dom_and2_discharged_y_least_mv
foreach state 00 01 10 11
  print and2_leak_{$state}_pw dom_and2_precharge_leak_{$state}_pw
end
foreach state 00 01 10
  print dom_and2_eval_idle_leak_{$state}_pw dom_and2_discharged_leak_{$state}_pw
end
print dom_and2_evaluated_leak_11_pw
.endc

.end
