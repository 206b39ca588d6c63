# Liberty tables between their index points

Made by `python -m blade.index_study --check` on the tree of commit 5bbd32e, from the Liberty files in build/lib/. Every delay and slew table of every logic cell is read at the middle of each of its index cells, linear along each index as OpenSTA reads it, and set against a run of `blade char`'s own bench at that point on the extracted netlist. The excess is the distance over the allowance of 5% or 2 ps, and a point misses above 1.

| Corner | Cell | Points | Misses | Worst excess | Table | Slew (ns) | Load (pF) | Liberty (ps) | ngspice (ps) |
|---|---|---|---|---|---|---|---|---|---|
| typ | INV_X1 | 320 | 0 | 0.69 | A to Y, cell_rise | 1.419 | 0.07995 | 733.6 | 759.9 |
| typ | DOM_AND2 | 200 | 0 | 0.71 | A to Y, cell_rise | 0.874 | 0.0025 | 179.1 | 185.7 |
| typ | DOM_OR4 | 300 | 0 | 0.63 | C to Y, cell_rise | 0.874 | 0.01275 | 282.1 | 291.3 |
| typ | DOM_OR4_STD | 300 | 0 | 0.64 | C to Y, cell_rise | 0.874 | 0.01275 | 279.9 | 289.2 |
| slow | INV_X1 | 320 | 0 | 0.66 | A to Y, fall_transition | 0.1255 | 0.012 | 77.0 | 74.5 |
| slow | DOM_AND2 | 200 | 0 | 0.64 | A to Y, cell_rise | 0.874 | 0.0025 | 262.5 | 271.2 |
| slow | DOM_OR4 | 300 | 0 | 0.59 | C to Y, cell_rise | 0.874 | 0.0025 | 338.5 | 348.9 |
| slow | DOM_OR4_STD | 300 | 0 | 0.59 | C to Y, cell_rise | 0.874 | 0.0025 | 340.8 | 351.1 |
| typ_low | INV_X1 | 396 | 0 | 0.67 | A to Y, fall_transition | 0.9519 | 0.048 | 391.9 | 379.3 |
| typ_low | DOM_AND2 | 160 | 0 | 0.71 | CLK rise to Y, rise_transition | 3.443 | 0.0025 | 114.8 | 119.0 |
| typ_low | DOM_OR4 | 240 | 0 | 0.71 | A to Y, rise_transition | 3.443 | 0.0025 | 119.6 | 124.0 |
| typ_low | DOM_OR4_STD | 240 | 0 | 0.71 | D to Y, rise_transition | 3.443 | 0.0025 | 116.0 | 120.3 |
| slow_low | INV_X1 | 396 | 0 | 0.66 | A to Y, fall_transition | 0.3684 | 0.00875 | 145.6 | 140.9 |
| slow_low | DOM_AND2 | 160 | 0 | 0.55 | CLK fall to Y, cell_fall | 3.443 | 0.0025 | 1734.2 | 1783.1 |
| slow_low | DOM_OR4 | 240 | 0 | 0.58 | CLK fall to Y, cell_fall | 3.443 | 0.01175 | 2089.6 | 2152.1 |
| slow_low | DOM_OR4_STD | 240 | 0 | 0.58 | CLK fall to Y, cell_fall | 3.443 | 0.01175 | 2088.4 | 2150.8 |
