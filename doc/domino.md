# The domino gate

Every blade domino cell is a footed domino gate with the split keeper of Alioto, Palumbo and Pennisi ("A Simple Keeper Topology to Reduce Delay Variations in Nanometer Domino Logic", ISCAS 2012, Section III). While CLK is low, MPRE precharges the dynamic node X and the foot is off. While CLK is high, the pull-down network (PDN) discharges X through the foot when its function is true, and the output inverter drives Y high. The keeper holds X high against leakage when the function is false.

## Devices

| Device | Type | Drain, gate, source | Size rule |
|---|---|---|---|
| MPRE | sg13_lv_pmos | X, CLK, VDD | precharge of X within the precharge arc |
| MFOOT | sg13_lv_nmos | F, CLK, VSS | the width of one PDN device |
| MA, MB, ... | sg13_lv_nmos | PDN between X and F | for the evaluate delay at a FO4 load |
| MKN | sg13_lv_nmos | X, Y, F | Wmin, Lmin; holds X low once the data has fallen |
| MKP2 | sg13_lv_pmos | K, VSS, VDD | Wmin, L from the keeper sizing |
| MKP1 | sg13_lv_pmos | X, Y, K | Wmin, Lmin in the general case |
| MINVP, MINVN | lv pmos, nmos | Y, X, VDD or VSS | MINVP's length set for precharge leakage |

The keeper ratio Kkeeper is I_KP over I_PDN, which `blade build --kkeeper` sizes for and the kkeeper rows measure. I_PDN is the current of one conducting pull-down path through the foot, with CLK high, X held at VDD and Y at 0 V. I_KP is the keeper's current with X and Y at 0 V, CLK high and the data low. The foot is part of that path, so the PDN devices alone, measured with F at VSS, give a larger current and a lower ratio.

MKN was added after the second review of the plan. Once a gate has evaluated, a data input may fall while CLK stays high. MPRE, MKP1 and the PDN are then all off, and without MKN nothing holds X low. The off MPRE and MKP1 leak more into X than the off PDN leaks out of it with slow NMOS and fast PMOS at 125 C, so X of DOM_OR4 rises past VDD/2 in about 1.7 us and Y falls (schematic runs at sf, 125 C, 1.08 and 1.32 V, and `signoff sim signoff/blade.toml fallen_data` on the extracted DOM_OR4 without MKN). The kit's slow corner alone does not show it.

MKN ends on F rather than on VSS. While CLK is high, the foot puts F at VSS, so MKN holds X low. Once CLK is low, the foot is off and F floats, so MKN only shares charge with F until Y falls and turns it off. During a slow CLK fall, though, the foot and MPRE conduct together for a while and MKN draws current through F, which slows the precharge after the data has fallen. In every other state Y is low and MKN is off. It changes neither the measured Kkeeper (Y is held at 0 V when I_KP is measured, and is low when I_PDN is) nor the DC noise margin, where Y stays below VDD/2.

We measure that slow precharge with benches/precharge_edge.sp on the extracted DOM_OR4 at typ. The cell evaluates on A, and CLK then falls linearly from VDD to 0 in 1 ns (600 ps from 80% to 20%), once with A fallen again before the CLK edge and once with A still high. The delay runs from CLK at 50% to Y at 50%, Y drives four sg13g2_inv_1, and every other edge takes 31 ps from 0 to 100%.

| Data at the CLK fall | With MKN | Without MKN | Change |
|---|---|---|---|
| low (A fallen) | 362 ps | 322 ps | +12% |
| high (A still high) | 377 ps | 371 ps | +2% |

The figures with MKN are from `signoff sim signoff/blade.toml precharge_edge --corner typ` on the tree that `make` built. Those without MKN are from the same command on a copy of the tree with the mkn_deleted fault applied and DOM_OR4 built again:

    patch -p1 < tests/faults/mkn_deleted.patch
    make views CELLS=DOM_OR4
    signoff extract signoff/blade.toml DOM_OR4
    signoff sim signoff/blade.toml precharge_edge --corner typ

The fault also moves the Y wire in the layout, but the extracted wire capacitance on X differs by less than 0.01 fF (1.97 fF with and without MKN). The runs used the sizes of cells/DOM_OR4/sizes.yaml (MPRE 0.6/0.13 um, MINVP 1.35/0.13 um) and must be repeated when DOM_OR4 is resized. Earlier figures for this arc (470 against 398 ps, 378 against 337 ps, and 355 against 314 ps with the first release's MINVP of 0.93/0.15 um) came from the first two runs, whose decks were not kept, and from this bench on the first release's layout.

## Input order of DOM_AND2

DOM_AND2 stacks its inputs as X [MA] N1 [MB] F, so A sits next to X. In zero_detect16, A takes the output of the second-level DOM_OR4, which arrives last, and B takes EN, which is stable before CLK rises.

B is the slower input. With A high through the precharge, MA joins N1 to X, and N1 charges to a threshold below VDD (1.075 V at typ and 0.962 V at slow). When B rises last, MB must discharge N1 as well as X through the foot. When A rises last, MB and the foot have already pulled N1 and F to VSS at the CLK edge, and A discharges X alone. sg13g2_and2_1 is slower from B as well, the input whose device sits next to VSS.

| Arc on the extracted cells, FO4 | typ | slow |
|---|---|---|
| A to Y of DOM_AND2, B high | 87.9 ps | 133.4 ps |
| B to Y of DOM_AND2, A high | 93.9 ps | 142.6 ps |
| A to X of sg13g2_and2_1, B high | 85.5 ps | 132.8 ps |
| B to X of sg13g2_and2_1, A high | 90.5 ps | 140.7 ps |

The delays are from `signoff sim signoff/blade.toml kit_compare --corner typ` and `--corner slow` at commit 92e0829. The levels of N1 are from the same deck with probes added just before B rises, in a run that was not kept. On the schematic of the output-stage study at the present sizes, B to Y is 111.9 ps and A to Y 101.9 ps at typ (doc/reports/output_stage_DOM_AND2.csv). A user of the library may wire either input last, so the speed rows take the slower input of each gate, although the late input of zero_detect16 is A.

The same order sets the charge-sharing case. When EN is low and the OR tree rises, A turns on with B off, and X shares its charge with N1, which the previous evaluation may have left at VSS. The charge-sharing bench and its row hold Y low in that case.

## Keeper form and loop gain

The paper lowers the loop gain of keeper and output inverter by degenerating the source of a short keeper device (MKP1, driven by Y) with a second device (MKP2). It takes the keeper's transconductance Gm,KEEPER in saturation at the bias point of the inverter's logic threshold, where the inverter's input and output voltages are equal (Section III), and keeps Kkeeper equal so that the noise margin and the delay do not change. By that measure the split keeper raises the loop gain in SG13G2. It does not lower it.

The output-stage study (doc/reports/output_stage_DOM_OR4.md and output_stage_DOM_AND2.md, made by `python -m blade.study output_stage CELL`) measures the keeper at two biases, at typ, for the split keeper and for a standard twin of the same measured Kkeeper. X is held at VDD/2 in both, and Y is at VDD/2, next to the logic threshold, or at 0.

| PDN (um) | Form | Transconductance to Y, split over twin, Y at VDD/2 | The same, Y at 0 |
|---|---|---|---|
| 0.8 | general | 1.56 | 0.62 |
| 1.0 (DOM_OR4) | general | 1.45 | 0.69 |
| 1.05 | general | 1.42 | 0.69 |
| 1.5 | special | 1.99 | 0.49 |
| 2.0 | departure | 2.20 | 0.47 |

The rows are DOM_OR4's. DOM_AND2's table gives 1.53 at Y = VDD/2 and 0.63 at Y = 0 for its 1.2 um stack. A review run at the logic threshold itself (X = Y = 0.636 V, typ, schematic) gave 15.72 uS for DOM_OR4's split keeper against 10.55 uS for the twin, 1.49 times.

So the paper's lower loop gain holds in SG13G2 only with Y low, which is not where the paper takes it. At the switching point the split keeper has 1.4 to 1.6 times the twin's transconductance in the general form and about twice in the special case. The reason is that a device at Lmin near threshold conducts far more than one long device of the same saturation current. With Y at VDD/2 the keeper current is small (about 2 uA against 20 uA with Y at 0), so MKP2 drops little voltage and degenerates MKP1 little, and MKP1 then behaves much like a lone device at Lmin.

The library still follows the brief's topology (MKP1 at Lmin, driven by Y, over MKP2). Whether the delay sigma falls, as the paper reports, or rises with the larger transconductance is the question of the Monte Carlo study (`make mc`), and design review item D4 stays open until it is answered. In a review run the special case also put the noise margin 4.6% above its twin's at hot (design review D4), close to the specification's 5%, so the library's Kkeeper 0.1 cells stay in the general form. That holds the PDN to at most about 1.05 um, the widest for which the Wmin/Lmin pair still reaches Kkeeper 0.1.

## Noise margin of the split keeper

The noise margin is the DC level on the data inputs, with CLK high and X precharged, at which Y reaches VDD/2. benches/noise_margin.sp measures it on the extracted DOM_OR4, on its standard-keeper twin DOM_OR4_STD as built, and on a matched twin whose MKP length is set in the bench so that its Kkeeper equals DOM_OR4's at the corner. Each cell is swept with all four inputs together and with A alone. The single-input margins are printed and gate nothing.

| Row | Figure | Limit | Corners | Set by |
|---|---|---|---|---|
| noise_margin_twins | or4_split_vs_std_pct | at most 5% | all, and hot at 1.08 V | the specification (locked) |
| noise_margin_twins_matched | or4_split_vs_matched_pct | at most 2% | all, and hot at 1.08 V | the project |

Both figures are the magnitude of the difference of the two margins over the twin's margin.

### Sweeps

With the inputs low and CLK high, both X high (held by the keeper) and X low (held by MKN) are stable, so every sweep starts from a node set on the precharged state. As the inputs rise, X falls slowly until the keeper loses, and then Y steps from a few tens of millivolts to VDD between two sweep points. The margin is therefore where that step lies. The deck finds it on a 2 mV sweep and sweeps again at 0.05 mV from 3 mV below to 12 mV above, and blade/noise.py interpolates the first crossing of VDD/2 in that second table. The 2 mV sweep can leave the precharged branch a millivolt or so before the keeper loses, which is why the second sweep runs on well past the first one's step. A table in which Y starts at or above VDD/2 or never reaches it is an error, not a margin at the end of the sweep, and so is a table whose step is not 0.05 mV. Each cell has its own source and its own sweep. In a first version both twins shared one sweep, and where one cell flipped, the solver's restart flipped the other at the same point, so their margins agreed to 0.01 mV at hot.

### Matched twin

The twins are sized to one Kkeeper at typ only, and the two keeper forms move apart over the corners (split over twin from -15.1% at slow_low to +9.6% at skew_hot). The as-built difference therefore holds a Kkeeper drift beside the effect of the topology. To see the topology alone, the deck matches the twin to the split at each corner:

- After the as-built Kkeeper of both cells is measured, the length of MKP in the twin's ratio cell is changed with `alter` and the keeper current is measured again the same way. A first step makes MKP 10% longer, and the deck stops with an error unless the keeper current falls by at least 3%, which shows that the alter reached MKP. Secant steps on log Kkeeper against log length follow, at most eight. They reach 1e-5 of the split's Kkeeper in two or three steps (four from the short MKP of twin_keeper_doubled).
- The matched twin's I_PDN and I_KP are then measured again as in the keeper bench, and the deck stops with an error if the ratio lies more than 1% from the split's. It writes the three Kkeeper values and both MKP lengths to a table, and blade/noise.py fails unless each Kkeeper lies between 0 and 1, each length is at least Lmin, and the matched one lies within 1% of the split's.
- After the as-built sweeps, the twin's two sweep cells take the matched length and are swept again. Their 2 mV sweeps span 25% either side of the as-built twin's step.

The matched twin is the extracted DOM_OR4_STD with one change, the channel length of MKP. It keeps the extracted wiring and capacitances, MKP's width, and the junction areas and perimeters of the drawn MKP. The PDN, the foot, MPRE, MKN and the inverter are the drawn devices.

Magic numbers the devices in the order of the layout, so MKP's instance name changes when the layout does. At each run the deck calls `blade.noise keeper`, which reads the netlists that the run includes and names the one sg13_lv_pmos in DOM_OR4_STD with its gate on Y between VDD and X. No such device, or more than one, stops the run, and so does an instance name that the alter cannot reach.

### Limits

noise_margin_twins holds the library's cells as they are built, the split against the twin sized to the same Kkeeper at typ. It is the specification's row, whose words ask for the same measured Kkeeper, and away from typ the as-built twins do not have it. So its figure is the topology's difference plus the Kkeeper drift of the two keeper forms. Over the corners below, the margin moves by 0.13 to 0.20% for each 1% between the two Kkeeper values. With the topology's own difference near 1%, the 5% row alone would still pass a twin whose Kkeeper drifts by roughly 20 to 30% from the split's.

noise_margin_twins_matched is the project's row for the topology alone. Its 2% was set before any figure of the matched twin was run, for these reasons:

- The paper finds the nominal noise margin of the split and the standard keeper "consistently the same" at the same Kkeeper, "with a difference of just a few percentage points" (Section IV), and keeps Kkeeper equal to avoid a noise margin penalty (Section III).
- In the design review's schematic runs, a twin resized to the split's Kkeeper at each corner gave a difference of about 1% or less (0.70% at typ, 0.97% at skew_hot, and -0.49% and +0.37% at slow_low for the two grid lengths around the match).
- The 1% window on the matched Kkeeper adds at most about 0.2% through the margin's sensitivity to Kkeeper.
- 2% therefore passes the topology's own difference with room, fails a twin whose Kkeeper drifts by about 10% or more, and lies well inside the specification's 5%.

The review's runs were not repeated here, and the limit was not changed once the figures below had been run.

### Figures

| Corner | Kkeeper split | Kkeeper twin as built | Split over twin | Kkeeper matched twin | MKP of the matched twin (um) |
|---|---|---|---|---|---|
| typ (tt, 1.20 V, 25 C) | 0.1010 | 0.1003 | +0.65% | 0.1010 | 0.243 |
| slow (ss, 1.08 V, 125 C) | 0.0891 | 0.0933 | -4.50% | 0.0891 | 0.256 |
| hot (fs, 1.32 V, 125 C) | 0.0808 | 0.0783 | +3.19% | 0.0808 | 0.238 |
| hot at 1.08 V | 0.0778 | 0.0774 | +0.48% | 0.0778 | 0.244 |
| typ_low (tt, 0.90 V, 25 C) | 0.1112 | 0.1157 | -3.93% | 0.1112 | 0.256 |
| slow_low (ss, 0.81 V, 125 C) | 0.0909 | 0.1071 | -15.11% | 0.0909 | 0.292 |
| skew_hot (sf, 1.08 V, 125 C) | 0.1267 | 0.1156 | +9.63% | 0.1267 | 0.226 |

The drawn MKP is 0.245 um long. The matched Kkeeper lies within 0.0005% of the split's at every corner.

With all four inputs, the as-built difference splits into the topology's part, which is the matched difference, and the Kkeeper drift, which is the rest. Differences are signed here (split minus twin, over the twin), and the rows take their magnitudes.

| Corner | Split (mV) | Twin as built (mV) | Matched twin (mV) | As built | Topology (matched) | Kkeeper drift (points) |
|---|---|---|---|---|---|---|
| typ (tt, 1.20 V, 25 C) | 496.9 | 493.5 | 494.0 | +0.69% | +0.59% | +0.10 |
| slow (ss, 1.08 V, 125 C) | 447.9 | 448.8 | 445.8 | -0.19% | +0.47% | -0.66 |
| hot (fs, 1.32 V, 125 C) | 390.7 | 383.8 | 386.3 | +1.78% | +1.13% | +0.65 |
| hot at 1.08 V | 360.0 | 356.8 | 357.1 | +0.91% | +0.82% | +0.08 |
| typ_low (tt, 0.90 V, 25 C) | 453.2 | 454.7 | 452.4 | -0.33% | +0.17% | -0.50 |
| slow_low (ss, 0.81 V, 125 C) | 397.4 | 406.0 | 397.3 | -2.13% | +0.02% | -2.15 |
| skew_hot (sf, 1.08 V, 125 C) | 437.0 | 425.9 | 432.5 | +2.60% | +1.04% | +1.56 |

With A alone (printed only):

| Corner | Split (mV) | Twin as built (mV) | Matched twin (mV) | As built | Topology (matched) | Kkeeper drift (points) |
|---|---|---|---|---|---|---|
| typ (tt, 1.20 V, 25 C) | 604.7 | 600.2 | 600.8 | +0.76% | +0.65% | +0.11 |
| slow (ss, 1.08 V, 125 C) | 545.1 | 546.5 | 542.3 | -0.25% | +0.52% | -0.77 |
| hot (fs, 1.32 V, 125 C) | 511.6 | 502.1 | 505.7 | +1.88% | +1.17% | +0.71 |
| hot at 1.08 V | 463.9 | 459.6 | 460.0 | +0.94% | +0.84% | +0.10 |
| typ_low (tt, 0.90 V, 25 C) | 536.2 | 538.4 | 535.3 | -0.40% | +0.18% | -0.58 |
| slow_low (ss, 0.81 V, 125 C) | 473.1 | 484.2 | 473.1 | -2.28% | +0.01% | -2.29 |
| skew_hot (sf, 1.08 V, 125 C) | 545.7 | 530.3 | 539.6 | +2.90% | +1.13% | +1.77 |

The figures are from `signoff sim signoff/blade.toml noise_margin -j 2` at commit e8ceedf on the tree that `make` built, at all six corners of the configuration and at hot with 1.08 V, where the hot_low rows run. Its as-built rows equal those of the earlier run at commit 5c7791f (2.602% at skew_hot, 0.906% at hot with 1.08 V). The least margin is at hot with 1.08 V, as the plan expected.

The split's margin lies above the matched twin's at every corner, by 0.02% (slow_low) to 1.13% (hot), so noise_margin_twins_matched passes with its largest figure at hot. The drift part follows the sign of the Kkeeper drift. Where the split's keeper is the stronger (skew_hot, hot) it adds to the topology's part, and where it is the weaker (slow, typ_low, slow_low) it takes away from it. At skew_hot 1.56 of the 2.60 points are drift, and at slow_low the drift is nearly the whole difference. The as-built difference is therefore no measure of the topology away from typ.

### Fault and second sources

The fault twin_keeper_doubled sizes DOM_OR4_STD for twice DOM_OR4's keeper current (MKP 0.15/0.14 um, Kkeeper 0.198 on the schematic), and noise_margin_twins must fail. `signoff run signoff/blade.toml --only faults` on the tree of commit af70070 gave 8.7% to 12.7% over the six corners. At commit e8ceedf the patch was applied to a copy, DOM_OR4_STD was rebuilt with `make views CELLS=DOM_OR4_STD`, and `signoff sim signoff/blade.toml noise_margin -j 2` gave the same 8.7% to 12.7% for noise_margin_twins (12.2% at hot with 1.08 V). noise_margin_twins_matched still passed, with figures within 0.002 points of those above (1.13% at hot), because the search starts from the shorter MKP and ends at the same length. The row is not a [[fault]] entry of its own.

tests/test_noise_margin.py holds two second sources at typ:

- The four inputs ramp from 0 V to VDD in 1 us (tests/cases/noise_ramp.sp, largest step 1 ns). Y crosses VDD/2 at 499.2 mV on DOM_OR4 and 495.7 mV on DOM_OR4_STD, 0.47% and 0.45% above the DC margins, since the ramp still moves while X falls. These are from the ramp deck run alone on the tree of commit 8d30a74, against the DC margins of `signoff run signoff/blade.toml -j 2` on the same cells (496.9 and 493.5 mV). The test allows 2%.
- The extracted twin is copied with MKP's length written into its netlist as the bench matched it (0.243467 um), and swept once in a plain DC sweep of its four inputs. Its margin is 493.97 mV against the bench's 493.99 mV, and the test allows 0.1 mV (the as-built twin lies 0.48 mV away). The keeper bench on the same netlist gives Kkeeper 0.100950, equal to the bench's matched value and within 1e-3 of the split's.

## Standby states

| State | CLK | Data inputs | X | X held by |
|---|---|---|---|---|
| precharge | low | any | high | MPRE |
| eval-idle | high | all low, none has risen | high | the keeper |
| evaluated | high | at least one path on | low | PDN and foot |
| fallen | high | all low, after one path was on | low | MKN and foot |

The fallen state has the inputs of eval-idle, and in the series cells (DOM_AND2, DOM_AND4) every vector with CLK high and the function false can be held with Y high as well as with Y low. A Liberty `when` condition tells these states apart by Y, and `blade leak` must set X and Y for each and check the state that settles, since an operating point alone can settle in either.

## Hold and fallen-state checks

benches/hold.sp holds each cell in eval-idle for 1 ms with CLK high, so that only the keeper holds X. The rows hold_DOM_OR4 and hold_DOM_AND2 of the specification hold X within 10% of VDD at fs, 125 C, 1.08 V and 1.32 V. DOM_OR4 is held with every input low. DOM_AND2 is held in each of its three vectors with the function false (both inputs low, A high, B high), and its figure is the worst of the three. At hot, B high with A low holds X lowest, as MA then has all of VDD across it. There the keeper holds X within 0.3 mV of VDD in every vector, so the least X of each comes within the first microsecond and not at the end of the hold. The fault keeper_deleted must fail hold_DOM_OR4.

benches/fallen_data.sp evaluates DOM_OR4 on A, lets A fall, and holds CLK high for 1 ms. DOM_AND2 evaluates with A and B high, and then A falls in one instance and B in another. Its figures are the worse of the two. X rises higher with B fallen at every corner of the rows, while the lower Y comes from either instance. The rows fallen_data_x_DOM_OR4, fallen_data_x_DOM_AND2, fallen_data_y_DOM_OR4 and fallen_data_y_DOM_AND2 of signoff/blade.toml hold X below 10% of VDD and Y above 90% of VDD at sf and fs, 125 C, 1.08 V and 1.32 V. The sf corner (skew_hot) is the project's own, beside the locked corners. The fault mkn_deleted removes MKN from the schematic writer and from the layout, and must fail fallen_data_x_DOM_OR4 while LVS still matches.

| Row | Worst figure of DOM_AND2 | Where | Limit |
|---|---|---|---|
| kkeeper_DOM_AND2 | 0.1000 | typ | 0.09 to 0.11 |
| hold_DOM_AND2 | 0.021% droop of X | hot, 1.32 V | at most 10% |
| fallen_data_x_DOM_AND2 | 0.023% rise of X | skew_hot, 1.32 V | at most 10% |
| fallen_data_y_DOM_AND2 | 0.003% drop of Y | skew_hot, 1.08 V | at most 10% |

The figures are from `signoff run signoff/blade.toml --only spec` on the tree that `make` built, with DOM_AND2 at the sizes of cells/DOM_AND2/sizes.yaml (PDN and foot 1.2/0.13 um, MINVP 0.93/0.13 um, MINVN 0.3/0.13 um, MKP2 0.15/0.185 um). The sizer's schematic figure for the keeper ratio is 0.1000 as well (0.10004 extracted).

## Charge sharing in DOM_AND2

With CLK high and B low, a rising A joins X to N1. If the cycle before left N1 at VSS, X gives part of its charge to N1, and a droop of X past the inverter's threshold makes Y rise falsely. In zero_detect16 this happens when EN is low and the OR tree rises.

benches/charge_sharing.sp drives the extracted DOM_AND2 through that case, with Y loaded by 15 fF as in the hold and fallen-data benches. Every edge takes 31 ps from 0 to 100%.

| Time | Event |
|---|---|
| 1 ns | CLK rises |
| 1.5 ns | A and B rise, and X, N1 and F discharge |
| 3 ns | A falls, as a domino output does in precharge |
| 4 ns | CLK falls, and X precharges while B stays high |
| 6 ns | B falls |
| 7 ns | CLK rises |
| 8 ns | A rises with B low, and X shares its charge with N1 |

The deck prints the peak of Y after 8 ns over VDD (dom_and2_y_rise_pct), the least X (dom_and2_x_least_mv) and its droop over VDD (dom_and2_x_droop_pct). It stops with an error before it prints them if X is below 90% of VDD or N1 above 10% of VDD at 7.9 ns, or if the transient ends early. The row charge_sharing_DOM_AND2 of signoff/blade.toml holds Y below 10% of VDD at every corner.

Note that N1 does not simply stay at VSS through the precharge. While CLK is low, MKN joins X to F until Y falls, and the high B joins F to N1, so N1 and F rise to 0.35 V at typ. B's falling edge then pulls N1 down through MB's gate to -0.13 V, below VSS, where A finds it.

| Corner | Peak of Y | Least X | Droop of X |
|---|---|---|---|
| typ | 0.59% | 1195 mV | 0.39% |
| slow | 0.73% | 1075 mV | 0.48% |
| hot | 0.61% | 1314 mV | 0.42% |
| typ_low | 0.82% | 896 mV | 0.42% |
| slow_low | 0.94% | 805 mV | 0.56% |
| skew_hot | 0.71% | 1074 mV | 0.52% |

The figures are from the same `signoff run signoff/blade.toml --only spec`. The worst corner, slow_low, leaves 9.1 points of VDD below the limit.

At every corner Y peaks at the end of A's edge (8.03 ns), before X reaches its least, so the row's figure is set by A's coupling into Y and not by the droop of X. The droop is the figure that follows the charge sharing itself.

A hand estimate by charge conservation, with X starting at VDD and N1 at 0 V, gives a droop of VDD C_N1 / (C_X + C_N1). An AC run on the extracted cell at typ (tests/cases/dom_and2_node_capacitance.sp, run by pytest), with both nodes at those levels and carrying the same AC source so that the capacitance between them drops out, gives C_X = 3.91 fF and C_N1 = 1.46 fF. The estimate is then 27.3% of VDD, 70 times the bench's 0.39%, and the case stands in pytest as a listed miss. The estimate leaves out two effects that decide the result:

- A's rising edge supplies the charge that N1 takes, through the gate of MA. In a run at typ with X held at VDD by a source (a deck that was not kept), A's source delivered 1.40 fC between 7.95 and 8.2 ns while N1 rose from -0.13 to 0.76 V, and the source on X took up 0.22 fC from X rather than supplying any. In the bench the same edge first lifts X 105 mV above VDD.
- N1 rises fast only to about 0.76 V, a threshold below A, where MA turns off, and then creeps on in weak inversion (0.86 V at 12 ns), so X and N1 never reach one level.

The droop that remains comes after the edge, while MA still conducts weakly, and the keeper restores X to within 1 mV of VDD by 9 ns.

The levels of N1 and X outside the table come from the bench at typ with probes added, in runs that were not kept.

## Comparison with sg13g2_or4_1

benches/kit_compare.sp runs DOM_OR4 beside the kit's sg13g2_or4_1 on the netlists that `signoff extract` writes for both. Each output drives four sg13g2_inv_1 (FO4) and no added wiring capacitance. Every input edge is a straight ramp of 31 ps from 0 to 100%, which is 18.6 ps from 20% to 80%, the least slew index of the kit's Liberty tables. Delays run from 50% to 50%.

- Data to Y: each of A, B, C and D rises with CLK already high and the other inputs low, in an instance of its own.
- CLK to Y: CLK rises again in the same instance, with that input already high.
- Precharge: CLK falls with that input still high, after an evaluation on it.
- Input to X of sg13g2_or4_1: each input rises with the others low, in an instance of its own.
- Leakage of a state: the power delivered by the cell's VDD source and by its own CLK and data sources, so every leakage instance has sources of its own.

Each speed row sets the slowest input of the cell against the slowest input of the kit gate, and the CLK row the slowest CLK to Y against the same. The deck prints the delays of every input, and its post script (`python -m blade.speed`, which signoff runs after each run of the deck) prints the slowest of each group and the ratios. The pick is tested with unequal inputs in both orders, and a missing, garbled or non-positive delay stops it.

The standby figure of DOM_OR4 is the worst of its 16 data vectors with CLK low, because the clock is stopped low in standby and the data is then free. It is set beside the mean of the kit gate's 16 states, which is how the kit's cell_leakage_power is defined. Eval-idle, evaluated (the worst of the 15 vectors with a path on) and discharged (the fallen state above) are printed only. Eval-idle and discharged have the same inputs, so the operating point of each starts from its own X and Y levels. The deck stops with an error, before it prints any leakage, if X or Y of any DOM_OR4 instance settles on the wrong side of 90% or 10% of VDD.

DOM_OR4 was resized from the output-stage study (doc/reports/output_stage_DOM_OR4.md, made by `python -m blade.study output_stage DOM_OR4`). The study sweeps the schematic over the PDN and foot width, MINVP width and length, MINVN width and MPRE length, sizes the keeper at every point, and builds and extracts every point of its front that lies near the delay goals. It then picks, among the extracted points that meet the delay goals on nine sites, the one with the least precharge leakage at typ and slow. cells/DOM_OR4/sizes.yaml gives the reasons for each size. The first release had MINVP 0.93/0.15 um and was eleven sites wide; the present cell has MINVP 1.35/0.13 um as two fingers and is nine sites wide, with the same PDN, foot, MPRE, MINVN and keeper.

| Figure | First release, typ | First release, slow | Present, typ | Present, slow |
|---|---|---|---|---|
| Slowest input to Y of DOM_OR4 | 107.1 ps | 162.4 ps | 86.2 ps | 133.1 ps |
| CLK to Y of DOM_OR4 | 115.6 ps | 176.0 ps | 95.3 ps | 147.6 ps |
| Precharge of DOM_OR4 | 154.7 ps | 241.8 ps | 160.8 ps | 252.3 ps |
| Slowest input to X of sg13g2_or4_1 (A) | 88.2 ps | 137.6 ps | 88.2 ps | 137.6 ps |
| Slowest over slowest (speed_DOM_OR4, at most 1.0 at typ) | 1.213 | 1.180 | 0.977 | 0.967 |
| CLK to Y over the slowest input to X (speed_clk_DOM_OR4, at most 1.1 at typ) | 1.310 | 1.279 | 1.080 | 1.072 |
| sg13g2_or4_1 leakage, mean and worst | 109.9 and 195.4 pW | 539.7 and 1012.5 pW | the same | the same |
| DOM_OR4 precharge leakage, worst and mean | 81.7 and 79.5 pW | 550.1 and 540.7 pW | 126.9 and 124.6 pW | 750.8 and 741.4 pW |
| Worst precharge over the kit's mean (standby_leak_DOM_OR4, at most 1.0) | 0.744 | 1.019 | 1.154 | 1.391 |
| DOM_OR4 eval-idle leakage | 194.6 pW | 1159.5 pW | 239.8 pW | 1360.3 pW |
| DOM_OR4 evaluated leakage, worst | 238.1 pW | 388.2 pW | 242.2 pW | 389.4 pW |
| DOM_OR4 discharged leakage | 100.1 pW | 364.8 pW | 104.1 pW | 366.1 pW |

The first release was timed from A alone, in DOM_OR4 and in the kit gate. The present cell is timed from every input:

| Input | DOM_OR4 to Y, typ | DOM_OR4 to Y, slow | sg13g2_or4_1 to X, typ | sg13g2_or4_1 to X, slow |
|---|---|---|---|---|
| A | 86.1 ps | 132.9 ps | 88.2 ps | 137.6 ps |
| B | 86.1 ps | 132.9 ps | 86.0 ps | 133.5 ps |
| C | 86.1 ps | 132.9 ps | 82.9 ps | 128.2 ps |
| D | 86.2 ps | 133.1 ps | 78.3 ps | 120.5 ps |

The four pull-down devices of DOM_OR4 are alike, and its inputs lie within 0.3 ps of each other, D the slowest. A is the slowest input of sg13g2_or4_1, 2.6% slower than B at typ. CLK to Y and the precharge come out the same with any one input high.

The figures are from `signoff sim signoff/blade.toml kit_compare --corner typ` and `--corner slow` on the tree that `make` built, for the first release at commit 888a020 and for the present sizes at commit 92e0829. The present cell meets speed_DOM_OR4 and speed_clk_DOM_OR4 and misses standby_leak_DOM_OR4 at typ and at slow, which stands on signoff/pending. MINVP is off with VDD across it in precharge. Each um of its width adds about 38 pW of precharge leakage at typ and 400 pW at slow (the study's schematic points at a 1.0 um PDN with MINVP 0.93 to 3.0 um wide and 0.13 um long), which is about half of the present cell's precharge leakage at typ and most of it at slow. The same width sets the evaluate delay, so no general-form point of the study meets the delay goals and the standby goal together. The simulated leakage of sg13g2_or4_1 lies below the kit's Liberty leakage_power in every state, by 8 to 15% at typ and by 1 to 2% at slow, so the miss is not an artefact of the kit gate's simulation.

## Comparison with sg13g2_and2_1

The same bench runs DOM_AND2 beside sg13g2_and2_1, loaded and driven the same way. Each input of each gate rises in an instance of its own with the other input high, held so through the precharge before, as a real cycle leaves it, and CLK rises again with both high. B is the slower input of both gates (Input order of DOM_AND2), so the rows set B to Y against B to X. The kit gate's figures are the mean and the worst of its 4 states, and DOM_AND2's precharge figure is the worst of its 4 data vectors. Eval-idle and discharged are each run on the three vectors with the function false and give their worst.

| Figure | typ | slow |
|---|---|---|
| A to Y and B to Y of DOM_AND2 | 87.9 and 93.9 ps | 133.4 and 142.6 ps |
| CLK to Y of DOM_AND2 | 98.3 ps | 149.3 ps |
| Precharge of DOM_AND2 | 164.6 ps | 259.9 ps |
| A to X and B to X of sg13g2_and2_1 | 85.5 and 90.5 ps | 132.8 and 140.7 ps |
| Slower over slower (speed_DOM_AND2, at most 1.0 at typ) | 1.038 | 1.013 |
| CLK to Y over the slower input to X (speed_clk_DOM_AND2, at most 1.1 at typ) | 1.086 | 1.061 |
| sg13g2_and2_1 leakage, mean and worst | 126.5 and 163.8 pW | 628.4 and 846.3 pW |
| DOM_AND2 precharge leakage, worst and mean | 95.5 and 78.7 pW | 611.1 and 490.1 pW |
| Worst precharge over the kit's mean (standby_leak_DOM_AND2, at most 1.0) | 0.755 | 0.972 |
| DOM_AND2 eval-idle leakage, worst | 180.5 pW | 676.2 pW |
| DOM_AND2 evaluated leakage | 187.3 pW | 343.7 pW |
| DOM_AND2 discharged leakage, worst | 144.5 pW | 336.4 pW |
| Area | 19.35 um2 (8 sites) | sg13g2_and2_1: 9.07 um2 |

The figures are from `signoff sim signoff/blade.toml kit_compare --corner typ` and `--corner slow` on the tree that `make` built at commit 92e0829. The sizes are those that the output-stage study chose when it timed A alone (cells/DOM_AND2/sizes.yaml). DOM_AND2 meets speed_clk_DOM_AND2 with 1.3% to spare and standby_leak_DOM_AND2 with 2.8% to spare at slow, and misses speed_DOM_AND2 by 3.8% at typ.

The study was run again with every input timed (doc/reports/output_stage_DOM_AND2.md, from `python -m blade.study output_stage DOM_AND2 --workers 4` at commit ca77937, with the report's text rendered again from the same tables with `--from-table` and `--extracted-table` at commit 0280921). No general-form point meets the delay goals with a standby ratio of at most 1.0 at typ and slow. PDN 1.4 um with MINVP 0.93 um meets the delay goals at 0.994 but leaks 1.050 times the kit gate's mean at slow, and the leanest point built, PDN 1.3 um with MINVP 0.93 um, is at 1.011 for both ratios. As in DOM_OR4, MINVP sets the evaluate delay and most of the precharge leakage at slow. The present sizes are kept, so speed_DOM_AND2 stands on signoff/pending.

The worst precharge vector is A and B both high, where the off foot alone stands between X and VSS. In zero_detect16, A is the output of a DOM_OR4, which is low while CLK is low, so in the block's standby state DOM_AND2 sits in vector 00 or 01 and leaks at most 77.2 pW at typ and 457.1 pW at slow, 0.61 and 0.73 times the kit gate's mean.

## Layout of DOM_OR4

DOM_OR4 is nine sites wide (4.32 um), as `make` draws it from cells/DOM_OR4/sizes.yaml. Every transistor sits in one of two strips, the NMOS strip in the NMOS band and the PMOS strip in the PMOS band, and the wiring between them lies in levels.

- The NMOS strip is Y [MINVN] VSS [CLK] F [A] X [B] F [C] X [D] F [MKN] X. The inverter shares VSS with the foot, and MKN ends the strip. Every channel starts on the lower edge of the NMOS band but MKN's, which sits at the top of the strip.
- F is joined along the bottom contact row of the strip and X along its top row, so that no Metal1 runs under or over the strip. The VSS contacts drop straight into the rail.
- Y runs on Metal1 from the inverter's drain to a contact on MKN's gate poly. Over a pull-down network narrower than 1.04 um it runs just above the strip, and over a taller one between the F and X rows, with its contact under MKN's drain.
- The input and CLK pins lie above that, on the Metal1 tracks y 2.10 and 2.52 (2.52 and 2.94 where the strip or the Y wire reaches higher), each on the Metal2 track nearest its gate. The Y pin is the Metal1 strip at the left edge that joins the inverter's drains.
- Over the pins, poly jogs take CLK from the foot to MPRE and Y from MKN to MKP1. A second jog takes MKP2's gate past the end of the NMOS strip, and down to a contact on the VSS rail.
- The X lane, a Metal1 wire over the jogs, joins a contact on the inverter gates at the left edge, MPRE's drain and the top row of the NMOS strip at its right end.
- The PMOS strip is the MINVP fingers, then VDD [MPRE] X [MKP1] K [MKP2] VDD, every channel ending on the upper edge of the PMOS band. MINVP is split into as many fingers as the band above the X lane needs, of equal widths on the 5 nm grid. A poly bar over the strip joins their gates, and a Metal1 bus under the VDD contacts joins their drains.

A contact beside a narrower gate steps back by Gat.d only where its Activ pad would otherwise meet that gate's poly, so the VSS node and the F node before MKN are as narrow as the nodes between two pull-down devices. The NMOS strip starts 0.105 um from the cell edge (Row template, Side edges), which, with those two nodes, makes room for MKP2's poly at the right end of a nine-site cell.

The widths below come from drawing the macro over a grid of sizes in KLayout (MINVN at 0.5 and 1.0 um, MPRE at 0.4/0.13, 0.6/0.13 and 1.0/0.18, MKP2 0.13 to 0.3 um long; the runs were not kept). signoff's drc and lvs passed on thirty-six such points in separate runs of this tree, which were not kept either (five of them with abutment and lef as well), and the layout tests draw the corners in tests/cases and run the kit's DRC and signoff's LVS on them.

| Pull-down network and foot (um) | MINVP (um) | Keeper | Sites |
|---|---|---|---|
| 0.8 to 1.05 | 0.93 to 2.4, L 0.13 to 0.18 | either form | 9 |
| 0.8 to 0.9, 1.05 | 3.0, L 0.13 to 0.18 | general form | 9 |
| 0.95 to 1.0 | 3.0, L 0.15 to 0.18 | general form | 9, or 10 where MPRE or MKP2 is long |
| 1.05 to 1.785 | 0.93 to 2.4 | either form, MKP1 to 1.29 um in one finger | 9 |
| 1.79 and over | | | not drawn; the macro stops with the reason |

MKP1 is drawn as one finger, up to the 1.29 um that the PMOS band holds, and so is a widened MKP2, up to 1.18 um where the pins sit on y 2.52 and 2.94.

## Layout of DOM_AND2

DOM_AND2 is eight sites wide (3.84 um), as `make` draws it from cells/DOM_AND2/sizes.yaml (PDN and foot 1.2/0.13 um, MINVP 0.93/0.13 um). It comes from the same generator as DOM_OR4, so the PMOS strip, the jogs, the X lane and the pin rows are drawn the same way. Only the NMOS strip and its wiring differ.

- The NMOS strip is Y [MINVN] VSS [CLK] F [B] N1 [A] X [MKN] F. N1 takes no contact, and MB and MA sit at poly spacing. Every channel starts on the lower edge of the NMOS band, MKN's as well.
- F sits at both ends of the stack, after the foot and after MKN. The F wire is the bottom contact row, which runs from the foot's F contacts under B, N1, A, X and MKN to the single contact after MKN, so no F wiring leaves the strip.
- X takes contacts from the top row down. The top row runs on over MKN, and X rises to the X lane over the F contact at the end of the strip, because A's pin lies over the X node.
- Over a pull-down network of 1.04 um or more, Y runs between the F and X rows to a contact on MKN's poly just right of its channel, above the last F contact. Over a shorter one it runs above the strip to a contact beside MKN's poly, over the X node.
- MKP2's gate drops to VSS past the end of the strip as in DOM_OR4. Its pad keeps M1.b from the F row and Gat.d from the F Activ, which costs 0.19 um beside a strip that ends on a node at the top.

F joins three devices (the foot, MB and MKN) and a node of a strip joins two, so every order in one strip visits F twice and needs an F wire. Y and F are the only nets with an odd number of devices, so a strip that starts on Y at the left ends on F. We chose the order with MKN at the end because MKN then lies right of MPRE, next to MKP1, as in DOM_OR4. The Y jog to MKP1 then clears the CLK jog to MPRE, and the F wire is the bottom row that the generator already draws. With MKN next to the foot (Y [MINVN] VSS [CLK] F [MKN] X [A] N1 [B] F), MKN would lie under MPRE, and its jog would cross the CLK jog unless MKN were moved right by the width of the PMOS strip up to MPRE. MKN on the upper band edge, as in DOM_OR4, would put the last F contact at the top, which would need an F wire down across the Y wire. Any order that ends on F at the bottom of the strip pays the same clearance at the drop.

Because MB and MA sit at poly spacing, B's pad lies left of its gate and A's right of its gate, 0.48 um apart. The macro widens the F node after the foot, in 5 nm steps up to one track pitch, by the least amount that puts the CLK, B and A pins on Metal2 tracks. That is 0.205 um at every point of the grid below, because it depends only on the strip left of B. Where MINVP takes four fingers, and at some points with three fingers 0.18 um long, MPRE would lie past MKN. The X node is then widened too, so that MKN keeps Gat.b from MPRE and the two jogs stay apart. The added Activ has MKN's height (0.15 um) and is 0.48 to 0.6 um long in the corner cases of tests/cases.

The widths below come from drawing the macro of commit 00d94ee in KLayout over PDN and foot from 0.8 to 1.785 um in 0.05 um steps, MINVP of 0.93, 1.2, 1.35, 1.5, 1.8, 2.1, 2.4, 2.7 and 3.0 um at lengths 0.13, 0.15 and 0.18 um, MINVN of 0.5, 0.75 and 1.0 um, MPRE of 0.6/0.13 and 0.6/0.18 um, MKP2 of 0.13, 0.2 and 0.3 um, and from a PDN of 1.5 um also MKP1 of 0.5, 1.0 and 1.29 um (13,608 points, not kept). signoff's drc, lvs and lef passed on 32 of these points drawn at random (seed 7) in a separate run, which was not kept either. The layout tests draw four corners (tests/cases/dom_and2_*.yaml) and run the kit's DRC and signoff's LVS on them.

| Pull-down network and foot (um) | MINVP (um) | Keeper | Sites |
|---|---|---|---|
| 0.8 to 1.785 | 0.93 to 1.8, and up to 2.7 at L 0.13 | either form | 8 |
| 0.8 to 1.785 | 2.1 to 2.7 at L 0.15 or 0.18 | general form, MPRE at L 0.13, MKP2 up to 0.2 um long | 8 |
| 0.8 to 1.785 | 2.1 to 2.7 at L 0.15 or 0.18 | any other | 8 or 9 |
| 0.8 to 1.785 | 3.0 | general form | 8 to 10 |
| 1.5 to 1.785 | 3.0 | special case, MKP1 0.5 to 1.29 um | 9 or 10 |
| 1.79 and over | | | not drawn; the macro stops and names the widest that fits |

In the special case MKP1 is drawn as one finger up to the 1.29 um that the PMOS band holds, and the cell stays eight sites wide with MINVP up to 1.8 um (tests/cases/dom_and2_special_wide.yaml is MKP1 1.29 um over a 1.55 um stack with MINVP 2.4/0.15 um, on eight sites).

## DOM_OR4_STD

DOM_OR4_STD is DOM_OR4 with the split keeper replaced by a single PMOS, MKP (drain X, gate Y, source and body VDD), of width Wmin. It is the reference twin against which the noise margin of the split keeper is measured. It reads DOM_OR4's size file (cells/DOM_OR4/sizes.yaml) and has none of its own, so MPRE, the PDN, the foot, MKN and the inverter are the same devices. `blade build DOM_OR4_STD` measures the twin's own I_PDN and searches MKP's length for Kkeeper times that current, which is the search that gives the `standard` entry of DOM_OR4's keeper.yaml. Only that search runs, and the twin's keeper.yaml says `carries: standard` and holds MKP alone.

| Figure at typ | DOM_OR4 | DOM_OR4_STD |
|---|---|---|
| Keeper | MKP1 0.15/0.13 um over MKP2 0.15/0.145 um | MKP 0.15/0.245 um |
| I_PDN, schematic | 213.932 uA | 213.932 uA |
| Keeper current, schematic | 21.596 uA | 21.458 uA |
| Kkeeper, schematic | 0.1009 | 0.1003 |
| Kkeeper, extracted | 0.10095 | 0.10030 |
| Width | 9 sites (4.32 um) | 9 sites (4.32 um) |

The schematic figures are the keeper.yaml files that `make` wrote, and the extracted ones are from `signoff sim signoff/blade.toml kkeeper --corner typ` while the cell was drawn. The signoff run of `.ci/run` on a fresh clone of commit fac5438 gave the same values.

The two cells are held to one grid step of each other on the extracted netlists. One step is the change of the twin's Kkeeper when MKP is made 5 nm longer or shorter, measured with the sizer's schematic bench, and the smaller of the two changes is taken. At the twin's 0.245 um, MKP gives Kkeeper 0.10245 at 0.240 um and 0.09825 at 0.250 um, so the step is 0.00205. The extracted cells lie 0.00065 apart, about a third of a step. These figures are printed by the twins' test in tests/test_kkeeper.py (`pytest tests/test_kkeeper.py -k twins -rP`), which fails when the two cells lie more than one step apart.

The twin carries DOM_OR4's rows: kkeeper_DOM_OR4_STD and hold_DOM_OR4_STD of the specification, and fallen_data_x_DOM_OR4_STD and fallen_data_y_DOM_OR4_STD of signoff/blade.toml. Its sections of benches/kkeeper.sp, hold.sp and fallen_data.sp are DOM_OR4's with the instance and its nodes renamed.

| Row | DOM_OR4 | DOM_OR4_STD | Where | Limit |
|---|---|---|---|---|
| kkeeper | 0.1010 | 0.1003 | typ | 0.09 to 0.11 |
| hold | 0.054% droop of X | 0.058% droop of X | hot, 1.08 V | at most 10% |
| fallen_data_x | 0.0083% rise of X | 0.0080% rise of X | skew_hot, 1.08 V | at most 10% |
| fallen_data_y | 0.0031% drop of Y | 0.0032% drop of Y | hot, 1.08 V | at most 10% |

The figures are the worst of each row's corners and supplies, from `signoff sim signoff/blade.toml kkeeper --corner typ`, `hold --corner hot --at vdd=1.08,1.32`, and `fallen_data --corner skew_hot` and `--corner hot`, each `--at vdd=1.08,1.32`, while the cell was drawn. The signoff run of `.ci/run` on a fresh clone of commit fac5438 gave the same values.

### Layout

The twin comes from the same generator as DOM_OR4 (layout/cells/dom_or4_std.rb), with the same NMOS strip, pins, CLK jog and X lane. Only the PMOS strip and the keeper's wiring differ.

- The PMOS strip is the MINVP fingers, then VDD [MPRE] X [MKP] VDD. MKP's channel ends on the upper edge of the PMOS band, as every other PMOS channel does.
- The Y jog takes Y from MKN to MKP's poly, as it does to MKP1 in DOM_OR4.
- There is no MKP2, so there is no VSS jog and no poly drop to a contact on the VSS rail past the NMOS strip.

Without the drop, the right edge is set by the farthest of the NMOS strip's Activ (Act.b), the PMOS strip's Activ (pSD.c), the poly of MKN, MKP and the Y pad (Gat.b), and the Metal1 of the X link and the Y contact (M1.b), each kept from the edge by its distance in the row template. At the library sizes the NMOS strip sets it. Its Activ ends at 4.005 um, so the cell needs 4.11 um, nine sites, as DOM_OR4 does, whose right edge is set by the drop at 4.295 um.

The macro was drawn in KLayout at the library sizes with MKP from 0.13 to 0.6 um in 5 nm steps and at 1.0, 1.5 and 2.0 um. Every length up to 1.5 um gives nine sites, and 2.0 um gives ten. It was also drawn over PDN and foot of 0.8, 1.05 and 1.785 um, MINVP of 0.93, 2.4 and 3.0 um at lengths 0.13 and 0.18 um, MINVN of 0.5 and 1.0 um, MPRE of 0.6/0.13 and 1.0/0.18 um, and MKP of 0.15 and 0.5 um (144 points). Every point gives nine sites but the four with a 1.785 um PDN, MINVP 3.0/0.18 um and MKP 0.5 um, which give ten. None of these runs was kept.

signoff's drc, lvs and lef ran on 25 of these points in a separate run that was not kept: the library sizes at nine MKP lengths from 0.13 to 0.5 um, and 16 points of the grid drawn at random (seed 7). Every point passed lvs and lef, and all but one passed drc. That point (PDN 1.785 um, MINVP 0.93/0.18 um, MINVN 0.5 um, MPRE 1.0/0.18 um, MKP 0.5 um) breaks Gat.d and Cnt.e where the X pad meets the Activ of MPRE's source, which reaches below the single MINVP finger. DOM_OR4 drawn at the same sizes, with MKP2 at 0.145 and at 0.3 um, breaks the same rules at the same place, so the fault lies in the part of the generator that the two cells share and not in the keeper.

The plan keeps the MINVP fingers clear of the X pad by Gat.d. Where the X lane lies on its upper track (a PDN of 0.925 to 1.035 um or of 1.37 to 1.785 um), no finger may reach below y 3.565 um, but MPRE was held only to the PMOS band. Beside a single finger, the Activ of MPRE's source stepped down to MPRE's height 0.07 um right of the finger's poly, 0.045 um above the pad and 0.117 um from its contact. An MPRE wider than 0.975 um does this beside any single finger there, in all three cells. The generator now starts that step 0.07 um past the pad (Gat.d), which is also 0.14 um past its contact (Cnt.e), and widens MPRE's source so that the step lies 0.23 um before MPRE's gate (Act.c). This moves MPRE and the PMOS strip right of it by 0.09 um with a finger 0.13 um long and by 0.04 um with one of 0.18 um. The library's cells are drawn as before, because their MPRE is narrower than their MINVP fingers, and their GDS are equal to those of the tree before the fix in a KLayout XOR.

We drew a grid around the point in KLayout with the macro before and after the fix, and ran `signoff run --only drc` on both and `--only lvs` on the second, with configurations like that of the layout sweep. The scripts were not kept. The grid holds DOM_OR4 (MKP2 0.145 and 0.3 um in turn), DOM_OR4_STD (MKP 0.5 um) and DOM_AND2 (MKP2 0.145 and 0.3 um in turn), each at PDN and foot of 0.95, 1.0, 1.5, 1.6, 1.7 and 1.785 um, MPRE 0.8, 0.975, 0.98 and 1.0 um at L 0.13 and 0.18 um, MINVP 0.93, 0.955, 0.96 and 1.35 um at L 0.13, 0.15 and 0.18 um, and MINVN 0.5 um, which is 576 points a cell. At these PDNs a single finger holds at most 0.955 um, so the two wider MINVP are drawn as two fingers.

| Grid of 576 points a cell | DOM_OR4 | DOM_OR4_STD | DOM_AND2 |
|---|---|---|---|
| drc failures before the fix (Gat.d and Cnt.e) | 144 | 144 | 144 |
| drc failures after the fix | 0 | 0 | 0 |
| lvs failures after the fix | 0 | 0 | 0 |
| Sites, before and after | 9 | 9 | 8 |

The 144 failing points of each cell are those with MPRE 0.98 or 1.0 um beside a single finger, at every PDN of the grid. No point stopped the macro, and every point kept its width in sites.

The layout tests draw three cases of the twin (tests/cases/dom_or4_std_*.yaml, MKP 0.15 um over the smallest sizes, MKP 0.5 um over the tallest PDN and widest MINVP, and the failing point above) and DOM_OR4 at the failing point with MKP2 0.3 um (tests/cases/dom_or4_wide_precharge.yaml), and run the kit's DRC and signoff's LVS on them. With the macro before the fix, signoff's drc fails on both new cases, and `pytest tests/test_layout_sweep.py` fails.
