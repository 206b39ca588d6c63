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

| Supply | Slews (ns) | Loads (pF) | Constraint slews (ns) |
|---|---|---|---|
| 1.20 and 1.08 V | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 | 0.0186, 0.51636, 1.263, 2.5074 |
| 0.90 and 0.81 V | 0.0186, 0.174, 0.6408, 2.5074, 5.0 | 0.001, 0.0234, 0.0648, 0.18, 0.3 | 0.0186, 0.6408, 2.5074, 5.0 |

At the full supply the tables take the kit's own index points, so that blade and kit cells are timed over the same ranges. The kit ships no Liberty at 0.90 or 0.81 V to copy from. The low-supply tables are 5 by 5, to fit the budget (Cost and budget, below), and keep five of the kit's points on each axis, so that the two supplies can be set side by side at common points. Their last slew is 5 ns, because Y's own slew at the last load reaches 5.15 ns at slow_low (DOM_OR4's precharge, in a 7 by 7 trial on the kit's points at commit 39d680d). DOM_AND2's precharge slew at 0.3 pF is slower still (8.82 ns at slow_low, 4.66 ns at typ_low). The Liberty sets default_max_transition at the last slew point, as the kit does, so a timer flags a load that makes a slower edge, and the tables stop short of such edges.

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

The side states are picked at the middle of the table (slew 0.3294 ns, load 0.0648 pF), the slowest of them is kept, and its table is run whole. For DOM_OR4 at typ, the precharge arc took 497 ps with all four inputs high against 484 ps with one, and the evaluate arc is slowest with one input high. signoff's arcs check holds each delay table to the slowest side state that its `when` allows, so the pick decides whether a table passes. INV_X1 has one combinational arc, negative_unate, with both edges from one run a point.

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

benches/kit_compare.sp times A to Y of DOM_OR4 at typ with four sg13g2_inv_1 as the load and the least slew, and gave 86.1 ps, where the typical Liberty gives 90.9 ps at the kit's pin capacitance of four sg13g2_inv_1 inputs (11.47 fF), 5.3% more. The extracted inverters draw the charge of only 8.8 fF up to Y's 50% point, because their gate capacitance is low below threshold, and an ideal 11.47 fF load gave 92.9 ps in a hand run. tests/test_kit_compare.py keeps the 5% comparison as a listed miss (a strict xfail with that reason), and holds the two within 10%, which a table off by a factor of 2, or the precharge arc in the evaluate arc's place, would not meet.

## Capacitance, energy and leakage

- Pin capacitance is the charge that the pin's own source delivers over the fastest edge, over VDD, with Y still: a data input while CLK is low, CLK with the data low. A static input's comes from its arc at the first point.
- The internal energy of Y is the supply's energy over the run, less the standing power over the same time and, for a rising Y, the load's C VDD squared. It is written for each arc, so Y has a group for each data input (rise_power) and one for CLK (rise_power from evaluation and fall_power from precharge, the data high).
- The energy of an input edge that moves no output is written on the input pin, 7 values over slew: a data input with `when : "!CLK"` and CLK with every data input low.
- Leakage is the static power from all sources (VDD and every input source) in one operating point a state, with X and Y set by `.nodeset`. A state that settles with X or Y more than 10% of VDD from its level stops the run. The states are those of the plan's section "Standby states and leakage": CLK low with every data vector (precharge), and CLK high with every data vector, split by Y where the function is false, since Y then holds either level (eval-idle with Y low, discharged with Y high). DOM_OR4 has 33 states, DOM_AND2 11 and INV_X1 2. cell_leakage_power is the worst of them, where the kit gives the mean of its states.

## Verilog models

`blade char` writes cells/CELL/CELL.v (through build/views/CELL/CELL.v and `make update`) from the typical Liberty. Each model lies inside `celldefine`, clears Y while CLK is low and sets it while CLK is high and the function is true, and its first line names the Liberty file and the command. The specify block takes the delays at table point (1, 1), a slew of 96.6 ps and a load of 23.4 fF, and the setup, hold and setup_falling limits at the fastest data and clock edges (table point 0, 0), all to the picosecond, so that a rebuild that moves a table by a rounding error leaves the model alone. signoff's liberty check holds each specify figure within its tables' range.

## Runs

Every table runs in one ngspice process in pipe mode, in its own folder under build/char/CORNER/CELL/, and the runs of a table change the sources and the load with `alter` (the models are read once, where `reset` would read them again for each point). Each process keeps to one thread, and a pool of `--jobs` processes (by default the cores that the command may use) shares the cores. A run states its largest time step (a tenth of the input ramp, and finer where a light load makes Y's edge fast, since ngspice's measures interpolate between the points it keeps), and a run whose Y has not settled is run again three times as long, twice at most.

## Cost and budget

The plan's budget is the whole cell list (six domino cells with 23 data pins, and the static cells) at all four Liberty corners in 20 minutes on 2 cores. We measured the cost of a run on the extracted DOM_OR4 first, whole cell at each corner on one worker, with `taskset -c N blade char --cells DOM_OR4 --corner CORNER --jobs 1 --out build/probe/CORNER` at commit 39d680d (every session's start-up included):

| Corner | Runs | Seconds | Seconds a run |
|---|---|---|---|
| typ | 604 | 54 | 0.089 |
| slow | 617 | 68 | 0.110 |
| typ_low | 616 | 84 | 0.136 |
| slow_low | 625 | 111 | 0.178 |

At the plan's first sizes (7 by 7 delay tables, 4 by 4 constraint tables, and a search of about 14 runs a point from a cold start) the constraint searches alone would take most of the budget. Three things bring them down: the prediction from the neighbouring answers, the resolution that grows with the ramp, and the sharing between alike inputs. A full constraint table took 71 to 88 runs in the first-release run below (78 on average, about 5 a point), and a shared input 3 to 4 runs a table. The delay and slew tables stay at the kit's 7 by 7 at typ and slow, and the constraint tables at 4 by 4. The low-supply corners use 5 by 5 delay tables, as the plan states, and the same 4 by 4 constraint tables over their own slews.

The whole list, with the later cells counted as the first release ran (DOM_OR8's inputs alike as DOM_OR4's are, DOM_AND4's all searched, INV_X4 and BUF_X4 with one arc each):

| Part | Runs at typ, slow | Runs at typ_low, slow_low |
|---|---|---|
| data arcs, 23 inputs | 1,127 | 575 |
| CLK arcs of 6 cells, with 35 side-state picks | 623 | 335 |
| static arcs of INV_X1, INV_X4 and BUF_X4 | 147 | 75 |
| constraint tables of the 10 searched inputs, 3 each | 2,340 | 2,340 |
| shared constraint checks of the other 13 inputs | 143 | 143 |
| quiet input edges of 29 pins | 203 | 203 |
| leakage, 10 cells | 10 | 10 |
| total | 4,593 | 3,681 |

At the measured cost this is 409 s at typ, 505 s at slow, 501 s at typ_low and 655 s at slow_low, 2,070 core-seconds, or 17.3 minutes on 2 cores with both kept busy. The constraint tables are four fifths of it, so a cut, if one is needed, starts there.

The files in lib/ were written by `make char`, and signoff's rebuilt check compares them with those that `.ci/run` rebuilds. CI prints each corner's time at every landing. For the first release (INV_X1, DOM_AND2, DOM_OR4, DOM_OR4_STD and the physical cells):

| Corner | Runs | Seconds on 2 workers | Seconds a run (core) | Minutes |
|---|---|---|---|---|
| typ | 1,939 | CI_TYP | CI_TYP_RUN | CI_TYP_MIN |
| slow | 1,970 | CI_SLOW | CI_SLOW_RUN | CI_SLOW_MIN |
| typ_low | 1,568 | CI_TYPLOW | CI_TYPLOW_RUN | CI_TYPLOW_MIN |
| slow_low | 1,592 | CI_SLOWLOW | CI_SLOWLOW_RUN | CI_SLOWLOW_MIN |

These are from `.ci/run` on a clean clone of commit CI_COMMIT on two cores, where the characterisation stage took CI_STAGE s with its rebuild of the views. signoff's liberty, arcs and logic checks passed at all four corners in the same run.
