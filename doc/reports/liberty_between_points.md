# Liberty tables between their index points

Made by `python -m blade.index_study --check` on the tree of commit 301b5f4, from the Liberty files in build/lib/. Every delay and slew table of every logic cell is read at the middle of each of its index cells, linear along each index as OpenSTA reads it, and set against a run of `blade char`'s own bench at that point on the extracted netlist. The excess is the distance over the allowance of 5% or 2 ps, and a point misses above 1.

| Corner | Cell | Points | Misses | Worst excess | Table | Slew (ns) | Load (pF) | Liberty (ps) | ngspice (ps) |
|---|---|---|---|---|---|---|---|---|---|
| typ | INV_X1 | 384 | 0 | 0.63 | A to Y, cell_rise | 0.7964 | 0.02725 | 328.1 | 338.8 |
| typ | DOM_AND2 | 280 | 0 | 0.50 | A to Y, cell_rise | 0.1158 | 0.0025 | 93.8 | 96.2 |
| typ | DOM_OR4 | 420 | 0 | 0.47 | D to Y, rise_transition | 1.885 | 0.0025 | 72.5 | 74.2 |
| typ | DOM_OR4_STD | 420 | 0 | 0.46 | D to Y, rise_transition | 1.885 | 0.0025 | 71.3 | 73.0 |
| slow | INV_X1 | 384 | 0 | 0.65 | A to Y, cell_rise | 1.574 | 0.02725 | 615.4 | 636.0 |
| slow | DOM_AND2 | 280 | 0 | 0.45 | A to Y, cell_rise | 1.885 | 0.0025 | 339.5 | 347.3 |
| slow | DOM_OR4 | 420 | 0 | 0.41 | C to Y, rise_transition | 1.885 | 0.0025 | 96.3 | 98.3 |
| slow | DOM_OR4_STD | 420 | 0 | 0.40 | D to Y, rise_transition | 1.885 | 0.0025 | 95.2 | 97.1 |
| typ_low | INV_X1 | 484 | 0 | 0.57 | A to Y, cell_rise | 1.885 | 0.00875 | 568.5 | 585.3 |
| typ_low | DOM_AND2 | 192 | 0 | 0.51 | A to Y, rise_transition | 1.885 | 0.01175 | 160.6 | 156.6 |
| typ_low | DOM_OR4 | 288 | 0 | 0.44 | CLK fall to Y, fall_transition | 0.7185 | 0.0025 | 86.8 | 84.9 |
| typ_low | DOM_OR4_STD | 288 | 0 | 0.44 | CLK fall to Y, fall_transition | 0.7185 | 0.0025 | 87.9 | 86.0 |
| slow_low | INV_X1 | 484 | 0 | 0.62 | A to Y, fall_transition | 0.1353 | 0.00175 | 48.6 | 47.2 |
| slow_low | DOM_AND2 | 192 | 0 | 0.53 | A to Y, rise_transition | 3.754 | 0.01175 | 283.3 | 275.9 |
| slow_low | DOM_OR4 | 288 | 0 | 0.39 | D to Y, rise_transition | 1.885 | 0.01175 | 207.1 | 203.1 |
| slow_low | DOM_OR4_STD | 288 | 0 | 0.37 | D to Y, rise_transition | 1.885 | 0.01175 | 205.9 | 202.2 |
