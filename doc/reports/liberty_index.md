# Index points of the delay and slew tables

Made by `python -m blade.index_study` on the tree of commit 5bbd32e. For each supply, every delay arc of every logic cell is run on its extracted netlist over a dense grid at both of the supply's corners, with the benches of `blade char`. Each kind of cell then gets the index that is chosen from the dense points, and every figure below is the worst excess over the dense grid: the distance of a table read between its points from the dense run, over the allowance of 5% or 2 ps. The target is 0.7.

## typ and slow

Dense grid: 15 slews by 19 loads, run on the tree of commit 301b5f4 in 268 s on 6 workers.

| Cells | Index | Slews (ns) | Loads (pF) | Points | Worst excess | At |
|---|---|---|---|---|---|---|
| static | first release | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 | 7 x 7 | 3.44 | typ INV_X1 A to Y cell_rise, 1.8852 ns, 0.006 pF |
| static | chosen | 0.0186, 0.038, 0.0771, 0.174, 0.3294, 0.4851, 0.9519, 1.8852, 2.5074 | 0.001, 0.0025, 0.006, 0.0085, 0.0155, 0.0195, 0.039, 0.0519, 0.108, 0.144, 0.3 | 9 x 11 | 0.65 | typ INV_X1 A to Y cell_rise, 1.263 ns, 0.0648 pF |
| domino | first release | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 | 7 x 7 | 1.40 | typ DOM_AND2 A to Y cell_rise, 1.8852 ns, 0.0085 pF |
| domino | chosen | 0.0186, 0.0576, 0.174, 0.4851, 1.263, 2.5074 | 0.001, 0.004, 0.006, 0.0195, 0.0519, 0.3 | 6 x 6 | 0.67 | typ DOM_OR4_STD CLK fall to Y fall_transition, 0.2517 ns, 0.001 pF |

Steps for the static cells:

| Step | Point | Worst excess after | At |
|---|---|---|---|
| start | the two ends | 12.03 | typ INV_X1 A to Y cell_rise, 0.6408 ns, 0.0085 pF |
| add | slew 0.9519 | 10.27 | typ INV_X1 A to Y cell_rise, 1.8852 ns, 0.0234 pF |
| add | load 0.006 | 7.73 | typ INV_X1 A to Y cell_rise, 0.1353 ns, 0.001 pF |
| add | slew 0.174 | 7.45 | typ INV_X1 A to Y cell_rise, 1.8852 ns, 0.039 pF |
| add | load 0.039 | 3.47 | typ INV_X1 A to Y cell_rise, 0.4851 ns, 0.0155 pF |
| add | load 0.0155 | 2.95 | typ INV_X1 A to Y cell_rise, 0.0771 ns, 0.0025 pF |
| add | slew 0.0771 | 2.94 | typ INV_X1 A to Y cell_rise, 1.8852 ns, 0.108 pF |
| add | load 0.108 | 2.59 | slow INV_X1 A to Y cell_rise, 0.4851 ns, 0.0025 pF |
| add | slew 0.4851 | 1.38 | slow INV_X1 A to Y cell_rise, 0.3294 ns, 0.0025 pF |
| add | load 0.0025 | 1.28 | typ INV_X1 A to Y cell_rise, 1.8852 ns, 0.0648 pF |
| add | slew 1.8852 | 1.13 | typ INV_X1 A to Y fall_transition, 0.3294 ns, 0.0648 pF |
| add | slew 0.3294 | 1.06 | slow INV_X1 A to Y rise_transition, 0.038 ns, 0.001 pF |
| add | slew 0.038 | 1.04 | typ INV_X1 A to Y cell_rise, 1.263 ns, 0.0648 pF |
| add | load 0.0519 | 0.88 | slow INV_X1 A to Y cell_rise, 1.263 ns, 0.0234 pF |
| add | slew 1.263 | 0.85 | typ INV_X1 A to Y cell_rise, 0.6408 ns, 0.0234 pF |
| add | load 0.0195 | 0.84 | slow INV_X1 A to Y fall_transition, 0.1353 ns, 0.0085 pF |
| add | load 0.0085 | 0.73 | typ INV_X1 A to Y cell_rise, 2.5074 ns, 0.18 pF |
| add | load 0.144 | 0.65 | slow INV_X1 A to Y fall_transition, 0.1353 ns, 0.0115 pF |
| drop | slew 1.263 | 0.65 | typ INV_X1 A to Y cell_rise, 1.263 ns, 0.0648 pF |

Steps for the domino cells:

| Step | Point | Worst excess after | At |
|---|---|---|---|
| start | the two ends | 7.95 | typ DOM_AND2 A to Y cell_rise, 0.4851 ns, 0.001 pF |
| add | slew 0.4851 | 3.47 | slow DOM_AND2 A to Y rise_transition, 2.5074 ns, 0.0195 pF |
| add | load 0.0195 | 2.99 | typ DOM_AND2 A to Y cell_rise, 0.1353 ns, 0.001 pF |
| add | slew 0.174 | 2.47 | typ DOM_AND2 A to Y cell_rise, 1.263 ns, 0.006 pF |
| add | slew 1.263 | 1.77 | typ DOM_OR4 D to Y rise_transition, 2.5074 ns, 0.0519 pF |
| add | load 0.0519 | 1.26 | typ DOM_AND2 A to Y cell_rise, 1.8852 ns, 0.006 pF |
| add | load 0.004 | 1.01 | typ DOM_AND2 A to Y cell_rise, 0.0771 ns, 0.001 pF |
| add | slew 0.0576 | 0.76 | typ DOM_AND2 A to Y cell_rise, 1.8852 ns, 0.0085 pF |
| add | load 0.006 | 0.67 | typ DOM_OR4_STD CLK fall to Y fall_transition, 0.2517 ns, 0.001 pF |

| Corner | Cell | Worst table, first release | Excess | Worst table, chosen index | Excess |
|---|---|---|---|---|---|
| typ | INV_X1 | A to Y cell_rise | 3.44 | A to Y cell_rise | 0.65 |
| slow | INV_X1 | A to Y cell_rise | 3.43 | A to Y fall_transition | 0.65 |
| typ | DOM_AND2 | A to Y cell_rise | 1.40 | A to Y cell_rise | 0.65 |
| typ | DOM_OR4 | CLK rise to Y rise_transition | 1.07 | CLK fall to Y fall_transition | 0.66 |
| typ | DOM_OR4_STD | CLK rise to Y rise_transition | 1.06 | CLK fall to Y fall_transition | 0.67 |
| slow | DOM_AND2 | A to Y rise_transition | 1.31 | A to Y cell_rise | 0.58 |
| slow | DOM_OR4 | C to Y cell_rise | 0.92 | A to Y cell_rise | 0.53 |
| slow | DOM_OR4_STD | C to Y cell_rise | 0.89 | A to Y cell_rise | 0.53 |

## typ_low and slow_low

Dense grid: 17 slews by 19 loads, run on the tree of commit 301b5f4 in 359 s on 6 workers.

| Cells | Index | Slews (ns) | Loads (pF) | Points | Worst excess | At |
|---|---|---|---|---|---|---|
| static | first release | 0.0186, 0.174, 0.6408, 2.5074, 5 | 0.001, 0.0234, 0.0648, 0.18, 0.3 | 5 x 5 | 4.31 | typ_low INV_X1 A to Y cell_rise, 1.263 ns, 0.006 pF |
| static | chosen | 0.0186, 0.038, 0.0771, 0.0966, 0.174, 0.2517, 0.4851, 0.6408, 1.263, 2.5074, 3.7537, 5 | 0.001, 0.0025, 0.006, 0.0115, 0.0195, 0.0312, 0.0648, 0.0864, 0.144, 0.3 | 12 x 10 | 0.69 | slow_low INV_X1 A to Y fall_transition, 0.9519 ns, 0.039 pF |
| domino | first release | 0.0186, 0.174, 0.6408, 2.5074, 5 | 0.001, 0.0234, 0.0648, 0.18, 0.3 | 5 x 5 | 1.46 | slow_low DOM_OR4 CLK fall to Y fall_transition, 1.263 ns, 0.001 pF |
| domino | chosen | 0.0186, 0.3294, 0.4851, 0.9519, 1.8852, 5 | 0.001, 0.004, 0.0195, 0.039, 0.3 | 6 x 5 | 0.67 | typ_low DOM_AND2 CLK rise to Y rise_transition, 3.7537 ns, 0.001 pF |

Steps for the static cells:

| Step | Point | Worst excess after | At |
|---|---|---|---|
| start | the two ends | 12.54 | typ_low INV_X1 A to Y cell_rise, 0.9519 ns, 0.0085 pF |
| add | slew 1.263 | 10.61 | typ_low INV_X1 A to Y cell_rise, 5 ns, 0.0234 pF |
| add | load 0.0195 | 7.47 | typ_low INV_X1 A to Y cell_rise, 0.174 ns, 0.001 pF |
| add | slew 0.174 | 4.45 | typ_low INV_X1 A to Y cell_rise, 0.4851 ns, 0.006 pF |
| add | load 0.006 | 4.44 | typ_low INV_X1 A to Y cell_rise, 3.7537 ns, 0.0648 pF |
| add | load 0.0648 | 3.26 | typ_low INV_X1 A to Y cell_rise, 0.4851 ns, 0.0025 pF |
| add | slew 0.4851 | 3.10 | slow_low INV_X1 A to Y rise_transition, 0.0966 ns, 0.001 pF |
| add | slew 0.0771 | 2.32 | typ_low INV_X1 A to Y cell_rise, 2.5074 ns, 0.0025 pF |
| add | slew 2.5074 | 1.93 | slow_low INV_X1 A to Y fall_transition, 3.7537 ns, 0.144 pF |
| add | load 0.144 | 1.56 | slow_low INV_X1 A to Y fall_transition, 0.9519 ns, 0.0312 pF |
| add | load 0.0312 | 1.54 | slow_low INV_X1 A to Y fall_transition, 0.3294 ns, 0.0085 pF |
| add | load 0.0115 | 1.32 | slow_low INV_X1 A to Y fall_transition, 0.1353 ns, 0.0025 pF |
| add | load 0.0025 | 1.22 | slow_low INV_X1 A to Y fall_transition, 0.3294 ns, 0.0085 pF |
| add | slew 0.2517 | 0.98 | typ_low INV_X1 A to Y rise_transition, 0.038 ns, 0.001 pF |
| add | slew 0.038 | 0.90 | slow_low INV_X1 A to Y fall_transition, 0.9519 ns, 0.039 pF |
| add | slew 0.6408 | 0.86 | slow_low INV_X1 A to Y fall_transition, 0.1353 ns, 0.001 pF |
| add | slew 0.0966 | 0.76 | slow_low INV_X1 A to Y fall_transition, 1.8852 ns, 0.0864 pF |
| add | load 0.0864 | 0.71 | typ_low INV_X1 A to Y fall_transition, 3.7537 ns, 0.24 pF |
| add | slew 3.7537 | 0.69 | slow_low INV_X1 A to Y fall_transition, 0.9519 ns, 0.039 pF |

Steps for the domino cells:

| Step | Point | Worst excess after | At |
|---|---|---|---|
| start | the two ends | 5.35 | typ_low DOM_AND2 CLK fall to Y cell_fall, 0.9519 ns, 0.001 pF |
| add | slew 0.9519 | 3.39 | typ_low DOM_AND2 A to Y rise_transition, 5 ns, 0.0195 pF |
| add | load 0.0195 | 2.13 | typ_low DOM_OR4 A to Y rise_transition, 0.3294 ns, 0.001 pF |
| add | slew 0.3294 | 1.78 | typ_low DOM_OR4 CLK fall to Y cell_fall, 2.5074 ns, 0.006 pF |
| add | slew 1.8852 | 1.50 | typ_low DOM_OR4 D to Y rise_transition, 5 ns, 0.0519 pF |
| add | load 0.039 | 1.05 | typ_low DOM_AND2 A to Y rise_transition, 1.8852 ns, 0.006 pF |
| add | load 0.004 | 0.95 | typ_low DOM_OR4 CLK fall to Y fall_transition, 0.6408 ns, 0.001 pF |
| add | slew 0.4851 | 0.67 | typ_low DOM_AND2 CLK rise to Y rise_transition, 3.7537 ns, 0.001 pF |

| Corner | Cell | Worst table, first release | Excess | Worst table, chosen index | Excess |
|---|---|---|---|---|---|
| typ_low | INV_X1 | A to Y cell_rise | 4.31 | A to Y cell_rise | 0.65 |
| slow_low | INV_X1 | A to Y cell_rise | 3.96 | A to Y fall_transition | 0.69 |
| typ_low | DOM_AND2 | A to Y rise_transition | 1.20 | CLK rise to Y rise_transition | 0.67 |
| typ_low | DOM_OR4 | CLK fall to Y cell_fall | 1.22 | A to Y rise_transition | 0.64 |
| typ_low | DOM_OR4_STD | CLK fall to Y cell_fall | 1.22 | CLK rise to Y rise_transition | 0.65 |
| slow_low | DOM_AND2 | A to Y rise_transition | 1.24 | A to Y rise_transition | 0.54 |
| slow_low | DOM_OR4 | CLK fall to Y fall_transition | 1.46 | CLK fall to Y fall_transition | 0.56 |
| slow_low | DOM_OR4_STD | CLK fall to Y fall_transition | 1.46 | CLK fall to Y fall_transition | 0.55 |
