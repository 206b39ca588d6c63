* Second source of the matched twin's margin at typ: DOM_OR4_STD with MKP's length set in its netlist, four inputs swept

vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vhand hand 0 0
xhand hand hand hand hand clk hand_y vdd 0 DOM_OR4_STD
.nodeset v(xhand.x)={vdd} v(hand_y)=0

.control
dc vhand 0 1.2 1m
meas dc hand_coarse when v(hand_y)=0.6 cross=1
let low = hand_coarse - 5m
let high = hand_coarse + 10m
dc vhand $&low $&high 0.05m
wrdata noise_hand_four.txt v(hand_y)
.endc

.end
