* DC noise margin of DOM_OR4 and of its standard-keeper twin DOM_OR4_STD, as built and with MKP matched to the split's Kkeeper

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
* as in the keeper bench: X forced, first at VDD with A high, then at 0 V with Y at 0 V and the inputs low. The twin's
* ratio cell then carries the search for the matched twin.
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

* KEEPER RATIO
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
set ratio_plot = $curplot

* MKP OF THE TWIN
* Magic numbers the devices in layout order, so MKP's instance name is looked up by its nets in this run's netlists.
shell 'PYTHONPATH=$ROOT $ROOT/build/venv/bin/python -m blade.noise keeper DOM_OR4_STD twin_keeper.ng'
source twin_keeper.ng

* MATCHED TWIN
* Only MKP's length changes. Its width, its junction areas and perimeters and the wiring stay as extracted.
setplot new
set search = $curplot
* a vector set from another plot must exist in this one first
let next_ratio = 0
let matched_pdn = 0
let matched_keeper = 0
let coarse_or4_four = 0
let coarse_std_four = 0
let coarse_or4_single = 0
let coarse_std_single = 0
let target = {$ratio_plot}.dom_or4_kkeeper
let drawn = @n.xstd_ratio.{$twin_keeper}.nsg13_lv_pmos[l]
let last_length = drawn
let last_ratio = {$ratio_plot}.dom_or4_std_kkeeper

* A first step 10% longer must lower the keeper current by at least 3%, which shows that the alter reached MKP.
let next_length = 1.1 * last_length
alter @n.xstd_ratio.{$twin_keeper}.nsg13_lv_pmos[l] = $&next_length
op
let {$search}.next_ratio = i(vstd_ratio_x) / {$pdn_plot}.std_pdn
setplot $search
if next_ratio > 0.97 * last_ratio
  echo "error: MKP $twin_keeper of DOM_OR4_STD made 10% longer did not lower the keeper current"
  quit 1
end

* Secant steps on log Kkeeper against log length, which lie close to a line, so four or five steps reach 1e-5.
let steps = 0
while steps < 8
  let slope = ln(next_ratio / last_ratio) / ln(next_length / last_length)
  let last_length = next_length
  let last_ratio = next_ratio
  let next_length = last_length * exp(ln(target / last_ratio) / slope)
  alter @n.xstd_ratio.{$twin_keeper}.nsg13_lv_pmos[l] = $&next_length
  op
  let {$search}.next_ratio = i(vstd_ratio_x) / {$pdn_plot}.std_pdn
  setplot $search
  let steps = steps + 1
  if abs(ln(next_ratio / target)) < 1e-5
    break
  end
end
echo "matched twin: $&steps secant steps"

* the matched twin's ratio, measured again as the keeper bench does
alter vratio_a dc $top
alter vstd_ratio_x dc $top
op
let {$search}.matched_pdn = -i(vstd_ratio_x)
alter vratio_a dc 0
alter vstd_ratio_x dc 0
op
let {$search}.matched_keeper = i(vstd_ratio_x)
setplot $search
let dom_or4_kkeeper = target
let dom_or4_std_kkeeper = {$ratio_plot}.dom_or4_std_kkeeper
let dom_or4_matched_kkeeper = matched_keeper / matched_pdn
let mkp_drawn_um = drawn * 1e6
let mkp_matched_um = @n.xstd_ratio.{$twin_keeper}.nsg13_lv_pmos[l] * 1e6
print dom_or4_kkeeper dom_or4_std_kkeeper dom_or4_matched_kkeeper mkp_drawn_um mkp_matched_um > noise_keeper.txt
if abs(dom_or4_matched_kkeeper / target - 1) > 0.01
  echo "error: the matched twin's Kkeeper $&dom_or4_matched_kkeeper lies more than 1% from the split's $&target"
  quit 1
end

* MARGINS
* Each sweep finds Y's step on a 2 mV grid and then runs again at 0.05 mV across it, which the margin is read from.
* The coarse sweep can leave the precharged branch a few millivolts before the keeper loses, so the fine one runs on
* well past the coarse step.
let half = $top / 2
set half = "$&half"
foreach cell or4_four std_four or4_single std_single
  dc v$cell 0 $top 2m
  meas dc coarse when v({$cell}_y)=$half cross=1
  let {$search}.coarse_{$cell} = coarse
  let low = coarse - 3m
  let high = coarse + 12m
  dc v$cell $&low $&high 0.05m
  wrdata noise_{$cell}.txt v({$cell}_y)
end

* The twin's sweep cells take the matched length and run again. Their coarse sweeps span 25% either side of the
* as-built twin's step, which is wide enough for a twin built with twice the split's Kkeeper.
setplot $search
alter @n.xstd_four.{$twin_keeper}.nsg13_lv_pmos[l] = $&next_length
alter @n.xstd_single.{$twin_keeper}.nsg13_lv_pmos[l] = $&next_length
foreach inputs four single
  let low = 0.75 * {$search}.coarse_std_{$inputs}
  let high = 1.25 * {$search}.coarse_std_{$inputs}
  dc vstd_$inputs $&low $&high 2m
  meas dc coarse when v(std_{$inputs}_y)=$half cross=1
  let low = coarse - 3m
  let high = coarse + 12m
  dc vstd_$inputs $&low $&high 0.05m
  wrdata noise_matched_{$inputs}.txt v(std_{$inputs}_y)
end
.endc

.end
