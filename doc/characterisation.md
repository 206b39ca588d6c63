# Characterisation

`blade char` simulates every built cell in ngspice on the netlist that `signoff extract` wrote (build/extracted/CELL.spice, Magic's C-only extraction with every device at `pre_layout=0`), because signoff's arcs check simulates that netlist again and allows 5% or 2 ps. It writes one Liberty file a corner, in the kit's units and thresholds, and the Verilog models from the typical one.

    blade char --corner typ --corner slow --vdd 1.2      # what make runs first
    blade char --vdd low                                 # and then typ_low and slow_low
    make update                                          # copies build/lib/*.lib into lib/ and the models into cells/

| Corner | Process | VDD | Temperature | Liberty file |
|---|---|---|---|---|
| typ | tt | 1.20 V | 25 C | lib/blade_typ_1p20V_25C.lib |
| slow | ss | 1.08 V | 125 C | lib/blade_slow_1p08V_125C.lib |
| typ_low | tt | 0.90 V | 25 C | lib/blade_typ_0p90V_25C.lib |
| slow_low | ss | 0.81 V | 125 C | lib/blade_slow_0p81V_125C.lib |

`--vdd 1.2` names typ and slow, `--vdd low` names typ_low and slow_low, and `--corner` one of them. A corner that is not one of these four, or one that does not belong to the `--vdd` given, stops the run with the corners that exist.

The files follow the kit's Liberty: time in ns, capacitance in pF, leakage in pW, internal energy in pJ (capacitive_load_unit times voltage_unit squared), delays from 50% to 50%, slews from 20% to 80%, and the kit's template names. Every input edge is a straight ramp from rail to rail, 1 / 0.6 times the slew index, as signoff drives its own runs. TAP and FILL1/2/4 carry their area, power pins, `dont_touch` and `dont_use` only, as the kit writes its fill cells.

A run first refuses what it cannot characterise: a corner that is not a Liberty corner, or one that does not belong to `--vdd`, a cell that is not built (no LEF in build/views/), an extracted netlist that is missing, older than its GDS or holding other devices than the schematic. It then runs every table, and it writes the Liberty files into build/lib/ only once every corner is done. A trial of a part of the library (`--cells`) must write elsewhere (`--out build/probe`, say), and it then keeps its results and models in that folder too. A failed ngspice run, a state that settled wrong, a Y that never settles and a search with no bracket stop the run with the cell, the arc and the table point, and leave lib/ and build/lib/ as they were. The results of each corner are kept in build/char/CORNER.json, and `blade char --rewrite` (`make liberty`) writes the same Liberty and Verilog files from them with no simulation.

## Index points

Each kind of cell has its own delay index, from the index study (doc/reports/liberty_index.md, made by `python -m blade.index_study`). The study runs every delay arc of every logic cell over a dense grid of 15 slews (17 at the reduced supply) by 19 loads at both corners of a supply. It then keeps the fewest of those points from which every delay and slew table, read between its points as a timer reads it (linear along each index), lies within 3.5% or 1.4 ps of the dense runs, 0.7 of the 5% or 2 ps that signoff allows at the points themselves. The margin is for the points between the dense ones and for a rebuild's small changes. A target of 0.6 gave 8 x 6 and 7 x 5 domino tables, about two minutes more for the whole cell list by the costs of a run in Cost and budget below, where the list is at its budget with 0.7. The search starts from the two ends of each axis, adds one point at a time where it lowers the worst miss most, and at the end drops any point that the others have made spare.

| Supply | Cells | Slews (ns) | Loads (pF) | Size |
|---|---|---|---|---|
| 1.20 and 1.08 V | domino | 0.0186, 0.0576, 0.174, 0.4851, 1.263, 2.5074 | 0.001, 0.004, 0.006, 0.0195, 0.0519, 0.3 | 6 x 6 |
| 1.20 and 1.08 V | static (INV_X1) | 0.0186, 0.038, 0.0771, 0.174, 0.3294, 0.4851, 0.9519, 1.8852, 2.5074 | 0.001, 0.0025, 0.006, 0.0085, 0.0155, 0.0195, 0.039, 0.0519, 0.108, 0.144, 0.3 | 9 x 11 |
| 0.90 and 0.81 V | domino | 0.0186, 0.3294, 0.4851, 0.9519, 1.8852, 5.0 | 0.001, 0.004, 0.0195, 0.039, 0.3 | 6 x 5 |
| 0.90 and 0.81 V | static (INV_X1) | 0.0186, 0.038, 0.0771, 0.0966, 0.174, 0.2517, 0.4851, 0.6408, 1.263, 2.5074, 3.7537, 5.0 | 0.001, 0.0025, 0.006, 0.0115, 0.0195, 0.0312, 0.0648, 0.0864, 0.144, 0.3 | 12 x 10 |

Every index starts and ends on the kit's first and last points (0.0186 to 2.5074 ns and 1 fF to 0.3 pF), so blade and kit cells are timed over the same ranges. At the reduced supply the slews run on to 5 ns, because Y's own slew at the last load reaches 5.15 ns at slow_low (DOM_OR4's precharge, in a 7 by 7 trial on the kit's points at commit 39d680d). DOM_AND2's precharge slew at 0.3 pF is slower still (8.82 ns at slow_low, 4.66 ns at typ_low). The Liberty sets default_max_transition at the last slew point, as the kit does, so a timer flags a load that makes a slower edge, and the tables stop short of such edges.

The inverter needs the most points. With a slow input edge its Y moves while A is still ramping, so its delay bends with load and with slew over most of the range, and most at light loads. A domino cell's output stage switches only once X has fallen, so its delay is close to straight in load above 20 fF, and a single interval from 51.9 fF (39 fF at the reduced supply) to 0.3 pF meets the target. Each index gets its own Liberty templates (TIMING_DELAY_6x6ds1 and TIMING_DELAY_9x11ds1 at the full supply, for example).

doc/reports/liberty_between_points.md reads every delay and slew table of the written Liberty files at the middle of each of its index cells and sets it against a run of the same bench there (`python -m blade.index_study --check`). tests/test_between_points.py does the same for INV_X1 at all four corners in CI, over every index cell up to 64.8 fF and 2.5074 ns, and holds each point within 5% or 2 ps.

## The Liberty form of a domino cell

Once Y has risen, a domino cell holds it until CLK falls, even if the data falls meanwhile: X is then held low by MKN and the foot. A Liberty latch with enable CLK and the bare function as data_in is transparent, so its Y falls with the data, and a model read from it (Yosys `read_liberty`, run in Icarus Verilog) goes 0, 1, 0 where the cell stays high. We write the latch with its own state in data_in:

    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "A | B | C | D | IQ";
      clear : "!CLK";
    }
    pin (Y) { function : "IQ"; ... }

While CLK is high, Y becomes f | Y, so the function sets it and a falling input leaves it set. While CLK is low, the clear holds it low. A statetable can say the same, but Yosys 0.69 stops on a statetable cell when it reads one into a model ("Can't resolve wire name IQ", tried on a one-input cell), so the latch form is the one that every tool of the flow reads. tests/test_verilog_model.py reads the written Liberty into Yosys, simulates CLK high with the data 0, 1, 0 (DOM_AND2 with B high) in Icarus, and Y must stay high until CLK falls. The same sequence runs on the generated Verilog models, and a transparent latch (tests/cases/domino/transparent_latch.lib) fails it.

signoff's logic, liberty and arcs checks read the form as we mean it. Its state machine takes a data input that falls while CLK is high as a move that a precharged cell cannot follow, so it does not ask for it. signoff's liberty check asks every pin of data_in that is not in the enable for a setup and a hold arc, and the arcs below give both.

| Arc | Liberty | Tables | Side state |
|---|---|---|---|
| CLK fall to Y fall (precharge) | `falling_edge`, on Y | cell_fall, fall_transition, fall_power | the slowest of the data vectors that hold Y high |
| CLK rise to Y rise (evaluate) | `rising_edge`, on Y | cell_rise, rise_transition, rise_power | the slowest of the true vectors with the fewest inputs high |
| data rise to Y rise | `combinational`, positive_unate, on Y | cell_rise, rise_transition, rise_power | the other inputs at the levels that let this one decide Y |
| data low before CLK rise | `setup_rising`, on the data pin | fall_constraint | as the data arc |
| data high after CLK rise | `hold_rising`, on the data pin | fall_constraint | as the data arc |
| data rise before CLK fall | `setup_falling`, on the data pin | rise_constraint | as the data arc |

The precharge arc is `falling_edge` rather than `clear`. OpenSTA disables preset and clear arcs unless `sta_preset_clear_arcs_enabled` is set, and a precharge arc that it ignores leaves the next level's fall constraints unchecked. OpenSTA 3.1 also takes the edge that opens a latch's data arcs from the first clock arc on Y, so the writer puts the precharge arc before the evaluate arc. With the evaluate arc first, the data arcs opened on CLK's fall and a late data rise passed every check (doc/block.md, section "Timing").

The side states are picked at slew 0.3294 ns and load 64.8 fF at the full supply, and at 0.6408 ns and 64.8 fF at the reduced one. The slowest of them is kept, and its table is run whole. For DOM_OR4 at typ, the precharge arc took 497 ps with all four inputs high against 484 ps with one, and the evaluate arc is slowest with one input high. signoff's arcs check holds each delay table to the slowest side state that its `when` allows, so the pick decides whether a table passes. INV_X1 has one combinational arc, negative_unate, with both edges from one run a point.

## Constraints

The constraint tables are 4 by 4 over the kit's constraint index (0.0186, 0.51636, 1.263 and 2.5074 ns for the data pin and for CLK), at the first load index (1 fF), where signoff checks them too. Each entry is the least separation of the two 50% points at which the cell still does what its function says:

| Arc | The cell works when |
|---|---|
| setup_rising | Y stays below 10% of VDD while CLK rises after the data fell |
| hold_rising | Y crosses half VDD within 1.1 times the delay it has with the data held high, and ends above 90% of VDD |
| setup_falling | Y reaches 90% of VDD before CLK's fall pulls it back |

A domino output either holds or flips once the keeper lets go of X, so each of these is close to a step in the separation, and a secant step gains nothing over halving. Each point therefore starts from a prediction drawn through the answers already in the table (the neighbour's answer moved along the line through it and the one before), doubles its step from half the last point's miss until the two ends of a bracket are found, and halves the bracket to 2 ps or 1% of the slower ramp, whichever is wider. The first point of a table starts from zero with a 20 ps step. The answer is the end on the working side. A point that finds no bracket within 8 doublings, or no answer within 20 runs, stops the run. The coarser end at slow edges is well inside the margins of signoff's own check of the constraints, which allows 5% or 3% of a delay above the table and asks for a failure 30% of the table, 10% of a delay or 5% of the ramp below it.

Inputs of a parallel network that are alike share their constraint tables. Where every entry of two inputs' delay and slew tables agrees within 1% or 1 ps, the later input's three searches run at one point only (table point 1, 1), and the first input's tables serve for it when that answer lies within two resolutions of the first input's. Otherwise its tables are searched whole. The inputs of a series network are all searched.

signoff simulates setup_rising and hold_rising at one table point each. It does not simulate setup_falling (its state machine finds no sequence in which the order of a data rise and a CLK fall changes Y), so tests/test_setup_falling.py compares one setup_falling entry of DOM_OR4 at typ with a plain sweep: one transient of thirteen instances whose CLK falls 1 ps apart. The table gives 56.25 ps at the fastest edges and the sweep 57 ps. Twice or half the entry, or the entry of another arc in its place, would leave the sweep with no boundary or miss it by more than 3 ps.

## Evaluate delay against the comparison bench

benches/kit_compare.sp times A to Y of DOM_OR4 at typ with four sg13g2_inv_1 as the load and the least slew, and gave 86.1 ps, where the typical Liberty gives 92.4 ps at the kit's pin capacitance of four sg13g2_inv_1 inputs (11.47 fF), 6.8% more. The extracted inverters draw the charge of only 8.8 fF up to Y's 50% point, because their gate capacitance is low below threshold, and an ideal 11.47 fF load gave 92.9 ps in a hand run at commit 47318e7. The bench figure is from `signoff sim signoff/blade.toml kit_compare --corner typ` on the build of commit 700b2a8, and the Liberty figure is read from the lib/ of that commit. tests/test_kit_compare.py keeps the 5% comparison as a listed miss (a strict xfail with that reason), and holds the two within 10%, which a table off by a factor of 2, or the precharge arc in the evaluate arc's place, would not meet.

## Capacitance, energy and leakage

- Pin capacitance is the charge that the pin's own source delivers over the fastest edge, over VDD, with Y still: a data input while CLK is low, CLK with the data low. A static input's comes from its arc at the first point.
- The internal energy of Y is the supply's energy over the run, less the standing power over the same time and, for a rising Y, the load's C VDD squared. It is written for each arc, so Y has a group for each data input (rise_power) and one for CLK (rise_power from evaluation and fall_power from precharge, the data high).
- The energy of an input edge that moves no output is written on the input pin, one value at each slew of the cell's index: a data input with `when : "!CLK"` and CLK with every data input low.
- Leakage is the static power from all sources (VDD and every input source) in one operating point a state, with X and Y set by `.nodeset`. A state that settles with X or Y more than 10% of VDD from its level stops the run. The states are those of the plan's section "Standby states and leakage": CLK low with every data vector (precharge), and CLK high with every data vector, split by Y where the function is false, since Y then holds either level (eval-idle with Y low, discharged with Y high). DOM_OR4 has 33 states, DOM_AND2 11 and INV_X1 2. cell_leakage_power is the worst of them, where the kit gives the mean of its states.

### Standby leakage by state

`blade leak` measures the same states in the same way and prints, for each logic cell, state and corner, the static power from VDD and from all sources, the X and Y levels that the state settled at, and the worst state (`--state` picks precharge, eval-idle, evaluated, discharged or all, `--corner` any corner, `--json FILE` writes the table for scripts). tests/test_leakage.py holds every `when` state of all four Liberty files within 10% of its figure, and cell_leakage_power equal to the worst state. The fault leakage_state_halved (a patch that halves DOM_OR4's precharge state with every input low in the writer) makes that test fail and name the state, and signoff's faults check runs it through `make leakage-test`.

The same file compares one state with the currents of its off devices, each from a one-device run at typ. In eval-idle, DOM_OR4 has VDD across its four pull-down devices and MKN (gates low) and across the two fingers of MINVP (gate high), and every other device is on or has no voltage across it. Those currents give 191.8 pW against blade leak's 205.3 pW from VDD, 6.6% apart, where the test allows 10%. The figure of all sources, which the Liberty gives, is 239.8 pW, because CLK held at VDD adds 34.5 pW of gate current.

## Verilog models

`blade char` writes cells/CELL/CELL.v (through build/views/CELL/CELL.v and `make update`) from the typical Liberty. Each model lies inside `celldefine`, clears Y while CLK is low and sets it while CLK is high and the function is true, and its first line names the Liberty file and the command. The specify block takes the delays at a slew of 96.6 ps and a load of 23.4 fF, read between the table points as a timer reads them, and the setup, hold and setup_falling limits at the fastest data and clock edges (table point 0, 0), all to the picosecond, so that a rebuild that moves a table by a rounding error leaves the model alone. signoff's liberty check holds each specify figure within its tables' range.

## Runs

Every table runs in one ngspice process in pipe mode, in its own folder under build/char/CORNER/CELL/, and the runs of a table change the sources and the load with `alter` (the models are read once, where `reset` would read them again for each point). Each process keeps to one thread, and a pool of `--jobs` processes (by default the cores that the command may use) shares the cores. A run states its largest time step (a tenth of the input ramp, and finer where a light load makes Y's edge fast, since ngspice's measures interpolate between the points it keeps), and a run whose Y has not settled is run again three times as long, twice at most.

## Cost and budget

The plan's budget is the whole cell list (six domino cells with 23 data pins, and the static cells) at all four Liberty corners in 20 minutes on 2 cores. A delay run costs more at light loads, because its largest step follows Y's fast edge for the whole run (Runs, above), so the cost of a run is measured for each kind of run. We characterised the first release on two workers with nothing else on the machine, with `taskset -c 0,1 blade char --corner typ --corner slow --vdd 1.2 --jobs 2 --out build/probe_final` and the same with `--vdd low`, on the tree of commit c311311, whose tables are those of 5bbd32e. Each table's time was read from its run folder, and the cost of a run is the table's time over its runs, in core-seconds with the session's start-up:

| Kind of run | typ | slow | typ_low | slow_low |
|---|---|---|---|---|
| data arc of a domino cell | 0.146 | 0.176 | 0.261 | 0.309 |
| CLK arc, with its side-state picks | 0.136 | 0.173 | 0.234 | 0.290 |
| static arc (INV_X1, both edges in one run) | 0.057 | 0.073 | 0.106 | 0.131 |
| constraint search | 0.081 | 0.091 | 0.139 | 0.166 |
| quiet input edge | 0.107 | 0.110 | 0.101 | 0.136 |
| first release, runs | 1,768 | 1,799 | 1,756 | 1,780 |
| first release, seconds on 2 workers | 93 | 109 | 150 | 182 |

At the plan's first sizes (7 by 7 delay tables, 4 by 4 constraint tables, and a search of about 14 runs a point from a cold start) the constraint searches alone would take most of the budget. Three things bring them down: the prediction from the neighbouring answers, the resolution that grows with the ramp, and the sharing between alike inputs. A full constraint table takes 71 to 88 runs (78 on average, about 5 a point), and a shared input 3 to 4 runs a table. The constraint tables are 4 by 4, and the delay tables take the index study's points (Index points, above).

The whole list, with the later cells counted as the first release ran (DOM_OR8's inputs alike as DOM_OR4's are, DOM_AND4's all searched, INV_X4 and BUF_X4 with one arc each and INV_X1's index):

| Part | Runs at typ, slow | Runs at typ_low, slow_low |
|---|---|---|
| data arcs, 23 inputs | 828 | 690 |
| CLK arcs of 6 cells, with 35 side-state picks | 467 | 395 |
| static arcs of INV_X1, INV_X4 and BUF_X4 | 297 | 360 |
| constraint tables of the 10 searched inputs, 3 each | 2,340 | 2,340 |
| shared constraint checks of the other 13 inputs | 143 | 143 |
| quiet input edges of 29 pins | 174 | 174 |
| leakage, 10 cells | 10 | 10 |
| total | 4,259 | 4,112 |

At the costs above, with the pool's idle ends (2.4 to 3.8% in the same runs), this is 438 core-seconds at typ, 506 at slow, 691 at typ_low and 830 at slow_low, 2,465 in all, or 20.5 minutes on 2 cores. That is at the budget, half a minute past it. Most of the rise over the first release's index is at the reduced supply, where INV_X1's 12 x 10 table and the domino cells' light loads meet the slowest edges. With the first release's index (the kit's 7 by 7, and 5 by 5 at the reduced supply) the same list comes to about 19 minutes, from the same measurement of the tree of commit d225b4c at typ and typ_low and the ratios above for slow and slow_low. The constraint searches take about half of the whole list's time, so a cut, if the later cells need one, starts there.

The files in lib/ were written by `make char`, and signoff's rebuilt check compares them with those that `.ci/run` rebuilds. CI prints each corner's time at every landing. For the first release (INV_X1, DOM_AND2, DOM_OR4, DOM_OR4_STD and the physical cells):

| Corner | Runs | Seconds on 2 workers | Minutes |
|---|---|---|---|
| typ | 1,768 | 102 | 1.7 |
| slow | 1,799 | 123 | 2.1 |
| typ_low | 1,756 | 170 | 2.8 |
| slow_low | 1,780 | 194 | 3.2 |

These are from `.ci/run` on a clean clone of commit 2e641e8 on two cores, where the characterisation stage took 615 s with its rebuild of the views. signoff's liberty, arcs and logic checks passed at all four corners in the same run. In that run CI's two cores took 7 to 13% longer than the two of the measurement above, on the same machine with nothing else running. The run on commit 022373d took 90, 104, 155 and 181 s, within 5% of that measurement.

## Reduced supply

`blade char --vdd low` characterises the library at 0.90 V (typ_low, tt, 25 C) and at 0.81 V (slow_low, ss, 125 C), 75% of the full supply of the same process and temperature. We set each low corner beside its full-supply corner, so every ratio below is the figure at the reduced supply over the figure at the full one.

The delays read from the Liberty files are from the present lib/ (see Delay below). Every other figure here was made on the tree of commit 345c64f, which differs from c19deeb only in the comparison bench, with build/ as `make JOBS=3` left it at c19deeb. The leakage states of that build are those in lib/, whose later index changed the delay tables only. The leakage was read with blade.liberty (`leakage()`). The bench figures come from these runs, each with `-j 3`:

    signoff sim signoff/blade.toml kit_compare --corner typ,slow,typ_low,slow_low
    signoff sim signoff/blade.toml kkeeper noise_margin --corner typ,slow,typ_low,slow_low
    signoff sim signoff/blade.toml noise_margin --corner hot,skew_hot --at vdd=0.81,1.08,1.32
    signoff sim signoff/blade.toml hold --corner hot --at vdd=0.81,1.08,1.32
    signoff sim signoff/blade.toml fallen_data --corner skew_hot,hot --at vdd=0.81,1.08,1.32
    signoff sim signoff/blade.toml charge_sharing --corner typ,slow,typ_low,slow_low,hot,skew_hot

`--corner` puts every row of a bench at the corners named, so these runs print "missed" for rows that the configuration holds at other corners only (the speed, standby and Kkeeper rows at typ_low and slow_low). Those lines gate nothing and are not results of this section.

### Delay

The delays are read from each Liberty file at the least slew (0.0186 ns) and at the load of four sg13g2_inv_1 inputs, 11.47 fF from the pin capacitance in the kit's typical Liberty, interpolated along the load axis. The data arc is that of the slowest input, D of DOM_OR4 and B of DOM_AND2 at every corner. These figures were read with blade.liberty (`Table.interpolated()`) from the Liberty files of `make char` on the tree of commit 5bbd32e, which are those in lib/.

Delay in ps, from the Liberty files:

| Cell | Arc | typ, 1.20 V | typ_low, 0.90 V | Ratio | slow, 1.08 V | slow_low, 0.81 V | Ratio |
|---|---|---|---|---|---|---|---|
| DOM_OR4 | D to Y | 92.5 | 189.1 | 2.04 | 144.7 | 324.7 | 2.24 |
| DOM_OR4 | CLK rise to Y rise | 104.1 | 211.9 | 2.04 | 163.4 | 364.6 | 2.23 |
| DOM_OR4 | CLK fall to Y fall (precharge) | 180.4 | 348.7 | 1.93 | 284.6 | 601.2 | 2.11 |
| DOM_AND2 | B to Y | 102.3 | 203.3 | 1.99 | 158.1 | 344.9 | 2.18 |
| DOM_AND2 | CLK rise to Y rise | 110.3 | 218.4 | 1.98 | 170.9 | 370.9 | 2.17 |
| DOM_AND2 | CLK fall to Y fall (precharge) | 176.9 | 343.2 | 1.94 | 285.6 | 612.9 | 2.15 |
| INV_X1 | A to Y, Y rising | 49.2 | 87.4 | 1.77 | 73.3 | 143.1 | 1.95 |
| INV_X1 | A to Y, Y falling | 41.7 | 76.9 | 1.84 | 64.3 | 130.0 | 2.02 |

The kit ships no Liberty at 0.90 or 0.81 V, so the domino cells are set against the kit gates by the comparison bench (the slowest data input of each cell over the slowest input of the kit gate, each loaded by four extracted sg13g2_inv_1). From `signoff sim signoff/blade.toml kit_compare`:

| Figure | typ | typ_low | slow | slow_low |
|---|---|---|---|---|
| sg13g2_or4_1, slowest input to X (ps) | 88.2 | 167.9 | 137.6 | 288.5 |
| sg13g2_and2_1, slowest input to X (ps) | 90.5 | 180.6 | 140.7 | 310.4 |
| DOM_OR4 data to Y over sg13g2_or4_1 | 0.977 | 1.042 | 0.967 | 1.034 |
| DOM_OR4 CLK to Y over sg13g2_or4_1 | 1.080 | 1.137 | 1.072 | 1.120 |
| DOM_AND2 data to Y over sg13g2_and2_1 | 1.038 | 1.019 | 1.013 | 0.995 |
| DOM_AND2 CLK to Y over sg13g2_and2_1 | 1.086 | 1.050 | 1.061 | 0.958 |

Every domino arc takes about twice as long at 0.90 V and 2.1 to 2.3 times as long at 0.81 V. In the bench DOM_OR4 slows by 2.03 and 2.24 times and sg13g2_or4_1 by 1.90 and 2.10 times, so DOM_OR4's data arc, 0.98 times the kit gate's at 1.20 V, is 1.04 times at 0.90 V. The speed rows of the configuration hold at typ only and do not cover this.

### Leakage

The states are those of "Capacitance, energy and leakage" above, and each value is the static power of every source (VDD and the inputs held at VDD). DOM_OR4 has 16 precharge states, one eval-idle state and 16 with X low (evaluated, and discharged with every input low). DOM_AND2 has 4, 3 and 4.

Leakage in pW, from the Liberty files:

| Cell | Figure | typ, 1.20 V | typ_low, 0.90 V | Ratio | slow, 1.08 V | slow_low, 0.81 V | Ratio |
|---|---|---|---|---|---|---|---|
| DOM_OR4 | worst of all states (cell_leakage_power) | 242.2 | 117.4 | 0.48 | 1360.3 | 828.6 | 0.61 |
| DOM_OR4 | mean of all states | 151.6 | 55.1 | 0.36 | 583.8 | 347.5 | 0.60 |
| DOM_OR4 | worst precharge state | 126.9 | 61.8 | 0.49 | 750.8 | 452.7 | 0.60 |
| DOM_OR4 | mean of the precharge states | 124.6 | 61.1 | 0.49 | 741.4 | 446.6 | 0.60 |
| DOM_OR4 | eval-idle | 239.8 | 117.4 | 0.49 | 1360.3 | 828.6 | 0.61 |
| DOM_OR4 | worst state with X low | 242.2 | 53.5 | 0.22 | 389.4 | 219.7 | 0.56 |
| DOM_AND2 | worst of all states (cell_leakage_power) | 187.3 | 61.8 | 0.33 | 676.2 | 403.6 | 0.60 |
| DOM_AND2 | mean of all states | 119.7 | 42.3 | 0.35 | 464.5 | 277.5 | 0.60 |
| DOM_AND2 | worst precharge state | 95.5 | 48.7 | 0.51 | 611.1 | 367.4 | 0.60 |
| DOM_AND2 | mean of the precharge states | 78.7 | 38.6 | 0.49 | 490.1 | 297.3 | 0.61 |
| DOM_AND2 | worst eval-idle state | 180.5 | 61.8 | 0.34 | 676.2 | 403.6 | 0.60 |
| DOM_AND2 | worst state with X low | 187.3 | 43.7 | 0.23 | 343.7 | 195.8 | 0.57 |
| INV_X1 | A low | 37.5 | 16.4 | 0.44 | 131.9 | 80.0 | 0.61 |
| INV_X1 | A high (cell_leakage_power) | 78.5 | 33.6 | 0.43 | 475.0 | 282.7 | 0.60 |

The worst precharge state of DOM_OR4 has one input high at 25 C and all four high at 125 C. At typ the worst state of DOM_OR4 is evaluated with all four inputs high, not eval-idle, because each data input held high adds 34.5 pW to an evaluated state at 1.20 V. At 0.90 V it adds 4.1 pW, so the states with X low fall furthest. The comparison bench prints the precharge states of both domino cells as well, and its worst precharge state agrees with the Liberty's to 0.01 pW at all four corners. tests/test_low_supply.py holds three states of DOM_OR4 in the typ_low Liberty (precharge with every input low, eval-idle, and evaluated with all four inputs high) within 5% of an operating point of its own, which sums the power of the same sources. The two agreed within 0.01% when the test was written, and the inputs drew 39% of the evaluated state's power, so a Liberty value of VDD's power alone would fail it.

The standby ratio below is the worst precharge state at the reduced supply over the same at the full supply. The kit gates' figures come from the comparison bench, because the kit has no Liberty at the reduced supply, and they are compared like with like: the kit gate's worst state with the domino cell's worst precharge state, and means with means. The bench's kit figures lie 8 to 15% below the kit's own Liberty at typ (tests/test_kit_compare.py), and a ratio of two bench runs leaves that offset out only as far as it is the same at both supplies, which we have not checked.

| Cell | Figure | Source | typ_low over typ | slow_low over slow |
|---|---|---|---|---|
| DOM_OR4 | worst precharge state | Liberty | 0.49 | 0.60 |
| DOM_OR4 | mean of the precharge states | Liberty | 0.49 | 0.60 |
| sg13g2_or4_1 | worst of its 16 states | kit_compare | 0.42 | 0.58 |
| sg13g2_or4_1 | mean of its 16 states | kit_compare | 0.35 | 0.59 |
| DOM_AND2 | worst precharge state | Liberty | 0.51 | 0.60 |
| DOM_AND2 | mean of the precharge states | Liberty | 0.49 | 0.61 |
| sg13g2_and2_1 | worst of its 4 states | kit_compare | 0.43 | 0.60 |
| sg13g2_and2_1 | mean of its 4 states | kit_compare | 0.41 | 0.60 |
| INV_X1 | worst state | Liberty | 0.43 | 0.60 |

At 125 C the reduced supply lowers every cell's leakage to about 0.6. At 25 C it takes the kit gates lower than the domino cells, so the figure of the standby_leak rows (the worst precharge state over the kit gate's mean) grows: 1.15 to 1.59 for DOM_OR4 and 0.75 to 0.94 for DOM_AND2, against 1.39 to 1.41 and 0.97 to 0.98 at 125 C (kit_compare). Those rows hold at typ and slow only.

### Keeper ratio and noise margin

From `signoff sim signoff/blade.toml kkeeper noise_margin` (typ, slow, typ_low, slow_low) and `noise_margin --corner hot --at vdd=0.81,1.08,1.32`. The margin is the DC level on all four inputs at which Y reaches VDD/2, the matched twin is DOM_OR4_STD with MKP's length set to DOM_OR4's Kkeeper at that corner, and a difference is taken over the twin's margin.

| Corner | VDD (V) | Kkeeper DOM_OR4 | Kkeeper DOM_OR4_STD | DOM_OR4 (mV) | Share of VDD | DOM_OR4_STD (mV) | Split against twin | Split against matched twin |
|---|---|---|---|---|---|---|---|---|
| typ | 1.20 | 0.101 | 0.100 | 496.9 | 41.4% | 493.5 | 0.69% | 0.59% |
| typ_low | 0.90 | 0.111 | 0.116 | 453.2 | 50.4% | 454.7 | 0.33% | 0.17% |
| slow | 1.08 | 0.089 | 0.093 | 447.9 | 41.5% | 448.8 | 0.19% | 0.47% |
| slow_low | 0.81 | 0.091 | 0.107 | 397.4 | 49.1% | 406.0 | 2.13% | 0.02% |
| hot | 1.32 | 0.081 | 0.078 | 390.7 | 29.6% | 383.9 | 1.78% | 1.13% |
| hot | 1.08 | 0.078 | 0.077 | 360.0 | 33.3% | 356.8 | 0.91% | 0.82% |
| hot | 0.81 | 0.074 | 0.080 | 311.1 | 38.4% | 314.5 | 1.08% | 0.31% |

The reduced supply takes 44 mV off the margin at tt, 25 C and 51 mV at ss, 125 C, although the margin grows as a share of VDD. The least margin of every run lies at fs, 125 C and 0.81 V (311 mV), 11 mV above the specification's stretch goal of 300 mV. Since the library offers this supply, the configuration holds the twins and the margin there with rows of the project's own beside the locked ones at 1.08 V (noise_margin_twins_hot_0v81 and noise_margin_twins_matched_hot_0v81, at most 5% and 2%, and noise_margin_DOM_OR4_hot_0v81, at least 300 mV as a stretch row). The split cell and its twin stay within 2.2% of each other at every corner run (the specification allows 5%), and within 1.2% at equal Kkeeper. Their Kkeeper drifts apart at slow_low (0.091 against 0.107), and at typ_low both lie above the 0.11 of the sizing window, which the keeper rows hold at typ only.

### Hold and held states

The hold bench keeps each cell in eval-idle for 1 ms at fs, 125 C (`signoff sim signoff/blade.toml hold --corner hot --at vdd=0.81,1.08,1.32`). Droop of X in % of VDD:

| Cell | 0.81 V | 1.08 V | 1.32 V |
|---|---|---|---|
| DOM_OR4 | 0.061 | 0.054 | 0.022 |
| DOM_AND2 | 0.073 | 0.018 | 0.021 |
| DOM_OR4_STD | 0.061 | 0.058 | 0.025 |

Y rises by at most 0.007% of VDD in the same runs. The other held states were run at 0.81 V as well. After a data input falls with CLK high (fallen_data at sf and fs, 125 C), X rises by at most 0.024% of VDD and Y falls by at most 0.0042%. DOM_AND2's charge sharing lifts Y by 0.82% of VDD at typ_low and 0.94% at slow_low, against 0.59% at typ and 0.73% at slow. Every figure lies more than ten times inside the 10% of the rows, so the reduced supply needs no row of its own for holding X.

### Choosing the reduced supply

In operation at 0.90 V every domino arc takes about twice its time at 1.20 V, and at ss, 125 C and 0.81 V between 2.1 and 2.3 times. The domino cells lose a little more than the static gates, so DOM_OR4 falls just behind sg13g2_or4_1. The noise margin loses 44 to 51 mV and is 311 mV at fs, 125 C. Hold, fallen data and charge sharing stay within 1% of VDD.

For standby with the clock stopped low (precharge), the reduced supply halves the leakage at 25 C and takes about 40% off it at 125 C. The kit's static gates gain more at 25 C, so the domino cells compare less well with them there (the standby figure grows from 1.15 to 1.59 for DOM_OR4 and from 0.75 to 0.94 for DOM_AND2).

For standby with the state held (the clock stopped high), DOM_OR4's eval-idle state leaks about twice its precharge state at either supply, and the reduced supply takes it to 0.49 at 25 C and 0.61 at 125 C (DOM_AND2's to 0.34 and 0.60). X then holds within 0.1% of VDD for 1 ms at fs, 125 C and 0.81 V. A held state with X low gains most at 25 C (0.22 and 0.23 of its worst at 1.20 V), because the data inputs held high draw far less at 0.90 V.

We did not run the Monte Carlo study, the internal energy or DOM_OR4_STD's delays at the reduced supply. Of the fast and skewed corners, only the hold, fallen-data and noise benches were run at 0.81 V.
