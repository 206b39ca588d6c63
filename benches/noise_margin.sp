* DC noise margin of DOM_OR4 and its standard-keeper twin DOM_OR4_STD, with the keeper ratio of each at the corner

.csparam sweep_top={vdd}

vdd vdd 0 {vdd}
vclk clk 0 {vdd}

* SWEPT CELLS
* All four inputs together, and A alone. With CLK high and the inputs low both states hold, X high on the keeper and
* X low on MKN, so each sweep starts from the precharged one. Each cell has its own source and its own sweep, because
* where one cell flips the solver may restart the whole circuit and flip another with it.
xor4_four or4_four or4_four or4_four or4_four clk or4_four_y vdd 0 DOM_OR4
xor4_single or4_single 0 0 0 clk or4_single_y vdd 0 DOM_OR4
xstd_four std_four std_four std_four std_four clk std_four_y vdd 0 DOM_OR4_STD
xstd_single std_single 0 0 0 clk std_single_y vdd 0 DOM_OR4_STD
vor4_four or4_four 0 0
vor4_single or4_single 0 0
vstd_four std_four 0 0
vstd_single std_single 0 0
.nodeset v(xor4_four.x)={vdd} v(or4_four_y)=0 v(xor4_single.x)={vdd} v(or4_single_y)=0
.nodeset v(xstd_four.x)={vdd} v(std_four_y)=0 v(xstd_single.x)={vdd} v(std_single_y)=0

* KEEPER RATIO
* as in the keeper bench: X forced, first at VDD with A high, then at 0 V with Y at 0 V and the inputs low
xor4_ratio ratio_a 0 0 0 clk or4_ratio_y vdd 0 DOM_OR4
xstd_ratio ratio_a 0 0 0 clk std_ratio_y vdd 0 DOM_OR4_STD
vratio_a ratio_a 0 {vdd}
vor4_ratio_y or4_ratio_y 0 0
vstd_ratio_y std_ratio_y 0 0
vor4_ratio_x xor4_ratio.x 0 {vdd}
vstd_ratio_x xstd_ratio.x 0 {vdd}

.control
* the sweep's end is read here, while the constant plot is current
set top = "$&sweep_top"

op
let or4_pdn = -i(vor4_ratio_x)
let std_pdn = -i(vstd_ratio_x)
set pdn_plot = $curplot
alter vratio_a dc 0
alter vor4_ratio_x dc 0
alter vstd_ratio_x dc 0
op
let dom_or4_kkeeper = i(vor4_ratio_x) / {$pdn_plot}.or4_pdn
let dom_or4_std_kkeeper = i(vstd_ratio_x) / {$pdn_plot}.std_pdn
print dom_or4_kkeeper dom_or4_std_kkeeper
alter vratio_a dc 0

* Each sweep finds Y's step on a 2 mV grid and then runs again at 0.05 mV across it, which the margin is read from.
* The coarse sweep can leave the precharged branch a few millivolts before the keeper loses, so the fine one runs on
* well past the coarse step.
let half = $top / 2
set half = "$&half"
foreach cell or4_four std_four or4_single std_single
  dc v$cell 0 $top 2m
  meas dc coarse when v({$cell}_y)=$half cross=1
  let low = coarse - 3m
  let high = coarse + 12m
  dc v$cell $&low $&high 0.05m
  wrdata noise_{$cell}.txt v({$cell}_y)
end
.endc

.end
