# The zero-detect block

zero_detect16 is a clocked 16-input zero detect built from blade cells only. Four OR gates each take one nibble of D (D[3:0] into the first, and so on), a fifth DOM_OR4 takes their four outputs, and a DOM_AND2 gates that result with EN to give NZ. An INV_X1 drives Z from NZ. The three domino levels share CLK and evaluate in one high phase, since each domino output rises monotonically and feeds the next level's pull-down network. The RTL in block/zero_detect16.v instances every cell by name.

The first three nibbles go to DOM_OR4 and the last (D[15:12]) to DOM_OR4_STD, the standard-keeper twin of the same function, width and pins. signoff's routed check asks for every row cell of the library in the block, and the twin is a row cell like the others.

The second-level output goes to input A of DOM_AND2, which sits next to X, and EN goes to B, next to the foot. EN is settled before CLK rises, so the late input does not wait for EN's series device.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| CLK | input | precharge while low, evaluate while high |
| EN | input | stable from before CLK rises until CLK falls |
| D[15:0] | input | monotonic while CLK is high |
| NZ | output | EN & (D != 0), a domino output |
| Z | output | !NZ, static |
| VDD, VSS | supply | Metal2 pins at the top and bottom edges |

NZ is low through every CLK-low phase and is valid only in an evaluate phase that follows one.

## Flow

`make block` runs three steps into build/block/, and empties that folder first, so that a failed step leaves no output of an earlier run:

1. Yosys reads the cells' Verilog models as black boxes (`read_verilog -lib`), reads the RTL with its built-in read_slang, and runs `hierarchy -check`, `check -assert` and `flatten` before it writes the netlist.
2. OpenROAD runs block/flow.tcl: floorplan on BladeSite, tracks (block/make_tracks.tcl), pins, taps (block/tapcell.tcl), power grid (block/pdn.tcl), global and detailed placement, `filler_placement` with FILL4, FILL2 and FILL1, `check_placement`, global and detailed routing, and `check_antennas`. It writes the ODB, the DEF and the routed Verilog netlist.
3. block/merge.py, run in the kit tools' Python, reads the DEF with the kit's KLayout layer map, so that the routed wires, vias and pins come in, then fills every placed cell from build/views/CELL/CELL.gds, the GDS that was built with the LEF the flow placed. It writes the GDS beside its target and renames it at the end.

There is no clock tree, because the library has no buffer cell. CLK is routed as an ordinary signal net. The flow uses one thread and no random seed, and two runs give the same DEF, routed netlist and GDS to the byte (a pytest case holds this).

A missing LEF or netlist stops the flow with `flow: missing input FILE`, and a missing cell GDS stops the merge with `merge: missing cell GDS FILE for CELL`. The merge also stops on a GDS that holds no shapes of its cell and on a placed cell that no LEF holds. Any of these leaves no GDS in build/block/.

The library has no tie cell. A constant input (which the block does not have) is put on its supply net and left unrouted, and the flow prints a warning that names the pin. The layout then has an open gate, so the block's LVS fails, as it did in a run of the or_input_tied_low fault described below.

## Floorplan

| Item | Value |
|---|---|
| Rows | 3 BladeSite rows of 36 sites, the middle one flipped (MX) |
| Core | 17.28 by 15.12 um, 261.27 um² |
| Die | 21.12 by 25.20 um, 532.22 um² |
| Utilisation | 51.9% of the core in logic cells, 63.0% with the taps |
| Signal pins | 20, on Metal3, all placed on the right edge |
| Power pins | VDD and VSS on Metal2 at the top and bottom edges |

The side margin is four Metal2 pitches, so that the tracks fall on the site centres in every cell. `initialize_floorplan` moves the core's lower edge onto a whole row height, so the margin below and above the core is one row (5.04 um). Signal pins are kept off the top and bottom edges, where the power straps meet the die edge on Metal2.

The tracks follow "Row template", section "Rails and tracks". Metal1 lies at y = 0.42 k and Metal2 at x = 0.24 + 0.48 k. Metal3 to Metal5 keep the kit's pitches (0.42 um for the horizontal layers, 0.48 um for Metal4) on the same origins, so that stacked vias line up. Routing is held to Metal1 to Metal4.

The power grid is the cells' own Metal1 rails (0.44 um, `-followpins`), joined by a pair of 0.20 um Metal2 straps over the TAP at each end of the rows. VSS lies on the TAP's first Metal2 track and VDD on its second. Those columns hold no signal pin, so the straps take no track that a pin needs.

### Taps

`tapcell -tapcell_master TAP -endcap_master TAP -distance 18` placed 6 TAPs, one at each end of every row, and no TAP inside a row, because the rows are shorter than 18 um. The kit's latch-up rules LU.a and LU.b allow at most 20 um from any P+ Activ in NWell to an NWell tie and from any N+ Activ in the substrate to a substrate tie. By hand from the template, the tie Activ of the two end TAPs of a row are 15.84 um apart, so no device lies more than 7.92 um from a tie along the row. The device bands lie within 2.64 um of the rail that holds their tie, so the farthest device is less than 8.4 um from its tie. The kit's DRC in signoff's routed check ran LU.a (in the kit's maximal deck) and LU.b (in its main deck) and found no error.

### Fillers

`filler_placement` fills each gap in a row with as many FILL4 as fit, then FILL2, then FILL1, so a gap of 4 k + 1 or 4 k + 3 sites needs FILL1 and a gap of 4 k + 2 or 4 k + 3 needs FILL2. The logic cells are 9 (DOM_OR4 and DOM_OR4_STD), 8 (DOM_AND2) and 3 (INV_X1) sites wide, and every row has 32 free sites between its end TAPs. In the chosen core the placement leaves gaps of 12 and 11 sites in the first row, 2 in the second, and 9 and 6 in the third. That takes 8 FILL4, 3 FILL2 and 2 FILL1.

Nothing in this forces every filler for any cell, so we ran the flow over nearby cores with `make block ROWS=R SITES=S`:

| Rows | Sites | FILL4 | FILL2 | FILL1 |
|---|---|---|---|---|
| 3 | 32 | 5 | 2 | 4 |
| 3 | 33 | 6 | 1 | 5 |
| 3 | 34 | 7 | 2 | 2 |
| 3 | 35 | 7 | 4 | 1 |
| 3 | 36 | 8 | 3 | 2 |
| 4 | 32 | 12 | 2 | 4 |
| 4 | 33 | 13 | 3 | 2 |
| 4 | 34 | 13 | 5 | 2 |
| 4 | 35 | 13 | 5 | 6 |
| 4 | 36 | 15 | 4 | 4 |

Every core of the table needs all three. DOM_OR4_STD in place of the last first-level DOM_OR4 left every core of the table with the same fillers, and the 3 by 36 core with the same placement, gaps and wire length. An earlier sweep, on a DOM_AND2 with other device sizes (also 8 sites, with other pin shapes), left the 4 by 34 core without FILL1, so a change of a cell's pins or width can move the gaps. signoff's routed check (uses/FILL1, uses/FILL2, uses/FILL4) then fails until ROWS and SITES in block/Makefile are chosen again.

## Area

| Part | Sites | Area (um²) |
|---|---|---|
| DOM_OR4, 4 of 9 sites | 36 | 87.09 |
| DOM_OR4_STD, 9 sites | 9 | 21.77 |
| DOM_AND2, 8 sites | 8 | 19.35 |
| INV_X1, 3 sites | 3 | 7.26 |
| Logic cells | 56 | 135.48 |
| TAP, 6 of 2 sites | 12 | 29.03 |
| Fillers | 40 | 96.77 |
| Core | 108 | 261.27 |
| Die | | 532.22 |

The die is 3.9 times the area of the logic cells that it holds, and the core 1.9 times. About half of the die is the margin of one row above and below the core.

## Routing and antennas

Detailed routing ended with no violation after its first iteration, with 342 um of wire (10 um on Metal1, 120 um on Metal2, 210 um on Metal3) and 73 vias. `check_antennas` found no net and no pin violation, on the LEF antenna data of the library as built (gate area on Metal1 with OXIDE1 on inputs, drain diffusion on outputs). signoff does not judge antennas in a cells project, so this is the only antenna check of the block.

## Function

block/zero_detect16_tb.v runs the routed netlist that OpenROAD writes against the cells' Verilog models in Icarus Verilog (`make block-sim`). Each cycle holds CLK low, checks that NZ is low and Z high, sets EN and D, raises CLK and compares NZ with `EN & (D != 0)` and Z with its inverse. It covers D = 0, the 16 one-hot words, all ones and 200 words from the fixed seed 7919, each with EN low and high, and a zero word after every one of them, so 870 evaluations. A wrong value stops the run through `$fatal` with the word, EN and both outputs.

The zero word after each non-zero word is there for a cell that never precharges. With its CLK stuck high, an OR cell keeps Y high from the last word that set it, and only a later zero word with EN high shows NZ high where it must be low. An earlier testbench applied D = 0 only in its first cycles, while the outputs were still unknown, and the next level's model took the unknown as low. A review's draw of single faults on the routed netlist found that CLK tied high survived that testbench on all five OR cells. We tied every input pin of every logic cell in the routed netlist to VSS and to VDD in turn (58 faults, on the routed netlist of the tree of commit 87dfe8c, with the testbench of commit 0d6251e and the present one, by a script that was not kept). The earlier testbench missed exactly the five CLK-high faults, and the present one catches all 58. tests/test_block.py holds the five CLK-high cases, and the fault or_clock_tied_high of signoff/blade.toml plants one in the RTL (CLK of first_or3 on 1'b1), rebuilds the block and must stop `make block-sim` at `evaluate D=0000 EN=1: NZ=1`.

Some faults cannot be seen at the block's ports at all. The review counted 11 such survivors among 86 faults, all swaps of first-level OR outputs at the inputs of the second-level OR and swaps of DOM_OR4 against its twin of the same function. These are equivalent circuits, and no functional testbench can catch them.

TAP and FILL cells are left out of the routed netlist (`write_verilog -remove_cells`), so they need no model. The routed netlist has VDD and VSS ports, and the testbench ties them to supply1 and supply0, so a pin that the flow put on a supply net simulates at its level.

The tied-input fault (tests/faults/or_input_tied_low.patch) ties input A of the first DOM_OR4 to 1'b0 in the RTL. The block is built again with `make block`, and `make block-sim` then stops at D = 0001 with EN high, where NZ stays low.

## Timing

`make block-sta` times the routed netlist in OpenSTA (block/sta.tcl) at typ and slow, with the Liberty files that `make` writes into build/lib/. We chose a clock of 2 ns with a 50% duty cycle. The evaluate path of three domino levels and the inverter fits in the 1 ns high phase with 0.38 ns to spare at typ and 0.20 ns at slow (see Results below). The 2 ns clock holds at the full supply only, and no clock is stated at the reduced supply. There the same script on the reduced-supply Liberty files gives 0.040 ns of setup slack at Z at typ_low, less than the tables' 5% allowance on the path, and fails at slow_low by 0.439 ns.

| Item | Value |
|---|---|
| CLK | period 2.0 ns, rises at 0 and falls at 1.0 ns, ideal, 50 ps transition |
| D rise | up to 0.2 ns after CLK rises, as from an earlier domino stage on the same clock |
| D fall | up to 0.5 ns after CLK falls |
| EN, either edge | up to 0.5 ns after CLK falls |
| NZ, Z | captured at CLK's fall, 0.1 ns setup and no hold, 10 fF load |
| Input transition | 50 ps on D and EN |
| Wires | no parasitics, because the flow writes no SPEF |

The minimum input delays are zero. The table follows the port table above, in which D is monotonic while CLK is high and EN is stable from before CLK rises until CLK falls.

### How OpenSTA reads a domino cell

OpenSTA reads each domino cell as a latch on CLK, from the latch group of its Liberty form. Each data pin has three checks against CLK:

- A rise must arrive before CLK falls, less the setup_falling constraint. A rise after CLK has risen borrows time, and the data-to-Y arc passes it on to the next level, so a late rise is timed through every level to NZ and Z.
- A fall, whether from the port or from the precharge of the level before, must arrive before CLK rises, less the setup_rising constraint. OpenSTA times this as a latch that is open while CLK is low, so a fall after CLK falls also borrows time.
- A fall must not come before CLK rises plus the hold_rising constraint.

A check that borrows reads a slack of zero in OpenSTA. The script therefore takes the setup slack of a latch check against its closing edge, which is what is left of the borrow limit. Where OpenSTA's slack is negative, the two are the same.

OpenSTA takes the enable of a latch's data-to-Y arcs from the first clock arc on Y. With the precharge arc (falling_edge) written after the evaluate arc (rising_edge), OpenSTA 3.1 enables the data arcs on CLK's fall. No evaluate-phase arrival then passes through a level, and a rise that is late for the second level is checked at the first level only. We ran a rise of D[0] at 0.95 ns on a copy of the script without its enable check. On the library's files it fails at first_or0/A by 22 ps, at second_or/A by 70 ps and at Z by 209 ps at typ. On a copy of the files with the evaluate arc moved first on Y, only first_or0/A fails, and Z shows 0.713 ns of slack. These two runs were made by hand and not kept.

The Liberty writer therefore puts the falling_edge arc ahead of the rising_edge arc on every domino output, whatever order the characterisation results give, and block/sta.tcl stops when any data-to-Y arc is not enabled on CLK's rise.

The script also sets `sta_preset_clear_arcs_enabled`, so that a precharge arc written as `clear` would be timed as well. The domino form writes it as falling_edge.

### Running the script

| Makefile variable | Environment variable | Default |
|---|---|---|
| NETLIST | STA_NETLIST | build/block/zero_detect16_routed.v |
| LIBERTY_TYP | STA_LIBERTY_TYP | build/lib/blade_typ_1p20V_25C.lib |
| LIBERTY_SLOW | STA_LIBERTY_SLOW | build/lib/blade_slow_1p08V_125C.lib |
| CLOCK_PERIOD | STA_PERIOD | 2.0 (ns) |
| CLOCK_HIGH | STA_HIGH | 1.0 (ns) |
| STA_EXTRA | STA_EXTRA | none (Tcl files of further constraints, read after the block's own) |

Paths are relative to the project's root. For each corner the script prints the worst setup and hold slack of each port, the worst setup and hold slack of the corner with its check (for example `Z fall before CLK fall`), and every check with a negative slack. It ends with `sta: PASS` or a line that starts with `sta: FAIL`.

| Exit | Meaning |
|---|---|
| 0 | every check is met |
| 1 | at least one check is violated |
| 2 | the block could not be timed in full |

The script exits with 2, and names the cause on a line that starts with `sta: error:`, on any of these:

- a missing input file, or a clock without 0 < high < period,
- any message of OpenSTA while it reads the Liberty files, the netlist and the constraints (a link error, a cell missing from a corner's library, a constraint on a missing port),
- a data-to-Y arc of a domino cell that is not enabled on CLK's rise,
- an item of OpenSTA's `check_timing` other than the supply ports VDD and VSS,
- a signal port without a setup path on each edge or without a hold path,
- a data pin of a domino cell without a setup check on each edge or without a hold check.

After a reading message the script still times what it can and prints it, so that the cause can be seen.

### Results

At the stated clock every check is met at both corners.

| Corner | Worst setup slack | Worst hold slack |
|---|---|---|
| typ | 0.384 ns, Z fall before CLK fall | 0.200 ns, NZ fall after CLK fall |
| slow | 0.203 ns, Z fall before CLK fall | 0.315 ns, NZ fall after CLK fall |

| Port | Setup slack, typ | Hold slack, typ | Setup slack, slow | Hold slack, slow |
|---|---|---|---|---|
| D[15:0] | 0.565 ns | 0.906 ns | 0.592 to 0.593 ns | 0.873 ns |
| EN | 0.549 ns | 0.922 ns | 0.571 ns | 0.897 ns |
| NZ | 0.451 ns | 0.200 ns | 0.311 ns | 0.315 ns |
| Z | 0.384 ns | 0.289 ns | 0.203 ns | 0.466 ns |

With the CLK low phase cut to 50 ps (`CLOCK_PERIOD=1.05`), the precharge fall of the first level reaches the fall checks (setup_rising) of second_or and of input A of enable_and after CLK has risen again. The inputs of second_or fail by 40 ps at typ and 84 ps at slow, and enable_and/A by 50 ps and 100 ps. The first-level pins and enable_and/B fail as well, by 0.36 to 0.40 ns, because D and EN may fall up to 0.5 ns after CLK falls.

The constraints that these checks use, read from the tables at the block's 50 ps transitions, are:

| Constraint | typ | slow |
|---|---|---|
| setup_falling, DOM_OR4 A | 0.072 ns | 0.107 ns |
| hold_rising, DOM_OR4 B | 0.094 ns | 0.127 ns |
| setup_rising, DOM_AND2 B | -0.049 ns | -0.071 ns |

tests/test_sta.py runs the script on the files that `make` and `make block` build, and edits copies of the Liberty files through liberty-parser where a case needs them changed. It holds these cases:

- the stated clock, with every port timed and no violation,
- the 50 ps low phase, which fails at second_or and enable_and/A, and the same on a copy without the precharge arcs, which shows no violation there and stops on the untimed fall checks,
- a rise of D[0] 5 ps before CLK falls, which fails setup_falling at first_or0/A, and the same on a copy without the setup_falling arcs, which has no such check and stops (OpenSTA also warns there that the latch enable of each domino cell is inconsistent with its setup_rising checks),
- a rise of D[0] 3 ps inside and 3 ps past the setup_falling limit and a fall of D[1] 3 ps inside and past the hold_rising limit, both interpolated by hand from the typ tables, with the slow slacks and EN's setup slack at both corners computed the same way (OpenSTA agrees within the 1 ps that the script prints),
- a rise of D[0] at 0.95 ns, which fails at second_or/A, and the same on a copy with the evaluate arc first, which stops on the enable check,
- the worst slack taken as the least with unequal late and early inputs in both orders,
- a missing Liberty file or netlist, a truncated Liberty file, a garbled netlist, a library without INV_X1, a constraint on a missing port, an output without a constraint and a clock outside its range, each of which stops the script with exit 2.

tests/test_liberty_writer.py checks the arc order of the writer with results in both orders, and runs the script on a file written from results that give the evaluate arc first.

## Standby

The block's standby state is CLK stopped low, as the kit's clock gates stop a clock. Every domino cell is then in precharge: MPRE holds X high, the foot is off, and Y is low. So NZ is low and Z is high, and EN and D may take any value, because the off foot cuts every pull-down path. Its standby leakage is given in the section "Standby leakage" below.

## Standby leakage

`make block-leak` (block/leak.py) gives the block's standby leakage with CLK low for a stated input word, at typ and slow, in two ways:

- The Liberty sum adds, instance by instance from the routed netlist, the leakage_power of the `when` state that the word puts each cell in. Every domino cell is in a CLK-low state with the levels of its inputs, and INV_X1 is in `!A`, since NZ is low. TAP and FILL cells are read from the DEF. They hold no devices and have no leakage_power in the Liberty files, so they count zero.
- The simulation joins the cells' extracted netlists (build/extracted/) by the instances and nets of the routed netlist, in one operating point of ngspice. Every instance has its own VDD source, and every input pin on a port has its own source, so that each instance's power is read apart. Nodesets put each domino X high and every cell output at its standby level, and a node that settles more than 10% of VDD away from its level stops the run with the instance and its nets. The power is that of VDD and of the inputs held at VDD, as in the Liberty files.

Each instance and the block total must agree within 10% of the simulated figure. We compare each instance as well because one cell's state is a small share of the block. A halved state of first_or0 moves the total by under 9% but its own row by 50%, and a test case holds this. The script exits with 1 and both figures when they disagree. It exits with 2 on a missing netlist, DEF, Liberty file or extracted cell, a cell with no Liberty state for its levels, a domino cell whose CLK is not low, an unreadable line and a failed ngspice run. The default words are D = 0x0000 with EN low, D = 0x8421 with EN high and D = 0xFFFF with EN high, and `make block-leak LEAK_EXTRA="--word D=0x00ff,EN=1"` runs that word in their place (`--word` may be given more than once).

| Word | typ, Liberty | typ, simulated | slow, Liberty | slow, simulated |
|---|---|---|---|---|
| D = 0x0000, EN = 0 | 648.1 pW | 648.1 pW | 3727.9 pW | 3727.9 pW |
| D = 0x8421, EN = 1 | 730.4 pW | 730.4 pW | 4207.0 pW | 4207.1 pW |
| D = 0xFFFF, EN = 1 | 716.9 pW | 716.9 pW | 4224.0 pW | 4224.0 pW |

The two agree within 0.003% for every instance. That is expected, because both come from the same extracted netlists, models and kind of operating point. The agreement shows that the states are picked right and that joining the cells through the routed nets changes nothing, since every net between cells is low in standby. It is not a second check of the cell leakage itself.

For D = 0x8421 with EN high, each first-level OR has one input high:

| Instance | Cell | State | typ | slow |
|---|---|---|---|---|
| first_or0 to first_or2 | DOM_OR4 | one input high | 126.9 pW each | 746.5 pW each |
| first_or3 | DOM_OR4_STD | D high | 127.0 pW | 746.5 pW |
| second_or | DOM_OR4 | all inputs low | 108.1 pW | 631.9 pW |
| enable_and | DOM_AND2 | B high | 77.2 pW | 457.1 pW |
| output_inv | INV_X1 | A low | 37.5 pW | 131.9 pW |
| 6 TAP, 8 FILL4, 3 FILL2, 2 FILL1 | | none | 0 | 0 |

The four first-level OR gates leak most, 70% of the block at typ and 71% at slow. A DOM_OR4 with one input high leaks 17% more than with all inputs low at typ, and 18% more at slow. D = 0 with EN low is therefore the lowest standby word of the three.

These figures come from `taskset -c 4,5 make block-leak` on the tree of commit 56736dd, with build/ from `make JOBS=2` and `make block` on commit 5f5f209. The later commits add block/leak.py, its targets and its tests only, and the Liberty files of that build are byte-equal to those in lib/. The 0.003% is from the same functions run by hand at full precision. We did not run the block's leakage with CLK high, at the reduced supply or at the hot corner.

## Runs behind these figures

| Figure | Run |
|---|---|
| floorplan, fillers, routing, antennas | `make block` on the tree of this note; its log is build/block/flow.log |
| filler table | `make block ROWS=R SITES=S` for each row of the table, on the same tree |
| taps, DRC and LVS | `signoff run signoff/blade.toml --only routed` on that build: every uses item, lvs (65 devices match, one fewer than with a fourth DOM_OR4, since the twin's keeper is one device) and drc/KLayout (no violation) passed |
| function | `make block-sim` on that build: 870 evaluations passed |
| tied-input LVS | the fault patch applied to a copy of this build, `make block` there, and signoff's routed check on the result: lvs failed with an open gate on VSS, drc and every uses item passed |
| run time | three runs of `taskset -c 0,1 make block` took 3.2 to 3.6 s, against a budget of 5 minutes; the block stage of `taskset -c 0,1 make test` took 3 s on an earlier build, before DOM_AND2 was resized and DOM_OR4_STD joined the block |
| timing | `make JOBS=7` and `make block`, then `make block-sta` and `make block-sta CLOCK_PERIOD=1.05`, on the tree of commit 5bbd32e; the constraints are from the interpolation of tests/test_sta.py on the Liberty files of that run |
| timing at the reduced supply | `make block-sta LIBERTY_TYP=build/lib/blade_typ_0p90V_25C.lib LIBERTY_SLOW=build/lib/blade_slow_0p81V_125C.lib` on the same build |

Not run: timing with wire parasitics.

## Beside the same function in kit cells

As a study, we built the same function from the kit's own static cells, used as they are, in block/kit/zero_detect16_kit.v. Four sg13g2_or4_1 take the nibbles of D, a fifth sg13g2_or4_1 takes their outputs, an sg13g2_and2_1 gates the result with EN to give NZ, and an sg13g2_inv_1 drives Z. The block is static, so it has no CLK port: NZ follows D and EN whenever they change. It is not a deliverable, and no signoff check runs on it.

`make block-kit` runs the same Yosys steps as `make block` (with the kit's typ Liberty read as black boxes) and then block/kit/flow.tcl in OpenROAD into build/block_kit/. The flow differs from block/flow.tcl where the kit's cells need it:

- 3 CoreSite rows of 31 sites, so that the seven cells fill 51.6% of the core, against 51.9% in zero_detect16. The margins are again one row above and below and four sites at each side.
- The Metal1 to Metal5 tracks use the pitches and origins of the kit's own OpenROAD platform, and signals are routed on Metal2 to Metal5, as that platform does.
- No tap cells are placed. The kit's cells hold their own ties and the kit has no tap or endcap cell, so the tap step is only `cut_rows`.
- The power grid is the Metal1 rails with a VDD and VSS pair of Metal2 straps near each end of the rows, each strap on a Metal2 track.
- The fillers are sg13g2_fill_8, fill_4, fill_2 and fill_1. The kit's decap cells are left out because they hold devices that leak, and blade's fillers hold none.

Detailed routing ended with no violation, with 272 um of wire, and `check_antennas` found no violation. Neither the merged GDS nor the kit's DRC or LVS was run on this block.

### Results

block/kit/compare.py (`make block-compare`) reads both routed blocks and prints this table. Areas come from the rows and components of each DEF and the macro sizes of the LEF. Fillers count in neither cell figure.

| Figure | zero_detect16 | zero_detect16_kit |
|---|---|---|
| Core area (um²) | 261.27 | 168.74 |
| Logic cells (um²) | 135.48 | 87.09 |
| Taps (um²) | 29.03 | 0.00 |
| D[0] rise to NZ rise, typ (ns) | 0.2483 | 0.2739 |
| CLK rise to NZ rise, typ (ns) | 0.2607 | no clock |
| Leakage, mean of 1000 words, typ (pW) | 718.4 | 823.4 |
| Leakage, worst word, typ (pW) | 730.4 | 1290.3 |
| Worst word, typ | D=1111 EN=1 | D=0000 EN=1 |
| Leakage, mean of 1000 words, slow (pW) | 4179.5 | 3540.7 |
| Leakage, worst word, slow (pW) | 4224.0 | 5918.1 |
| Worst word, slow | D=ffff EN=1 | D=0001 EN=1 |

The delays come from OpenSTA (block/kit/delay.tcl) on each routed netlist, with blade's typ Liberty for zero_detect16 and the kit's sg13g2_stdcell_typ_1p20V_25C Liberty for the kit block. Both take 50 ps input transitions and 10 fF on NZ and Z, as in "Timing" above, and no wire parasitics. OpenSTA cuts a path at every domino cell, since it reads them as latches. So for zero_detect16, D[0] alone is made to rise after CLK has risen and the arrival at NZ is read less that input delay. The script moves D[0] by 0.1 ns and stops unless the delay stays the same, which shows that D[0]'s path sets the arrival. The CLK figure is taken with every input settled 0.5 ns before CLK rises, so that NZ rises through all three domino levels from the clock.

The leakage is read from the `when` states of each cell's leakage_power groups, not from cell_leakage_power, which the kit gives as the mean of its states. For each word the script sets the input ports, works every cell's output through the netlist's connections with the Liberty function of its output pin, and takes the one `when` state that the cell's pin levels meet. A cell with no matching state or with more than one stops the run. zero_detect16 is taken in standby, with CLK low. The clear of each domino cell's latch group is then asserted, so Y is low and every domino cell sits in its precharge state with its own data vector, and INV_X1 has NZ low. The mean is over 1000 words of D and EN from a fixed seed (7919), and the worst word is searched over all 131072 words. Where several words share the greatest figure, the first in the order of D and then EN is printed. At D = 0 and EN = 0 the script gives 1272.6 pW for the kit block at typ, and the hand sum of the kit's states (five or4_1 at 221.973, and2_1 at 119.205 and inv_1 with Y high at 43.537) gives the same. For zero_detect16 it gives 648.1 pW, as does the hand sum of blade's precharge states (four DOM_OR4 at 108.052, DOM_OR4_STD at 108.187, DOM_AND2 at 70.201 and INV_X1 at 37.481).

The table shows that:

- the kit block takes 64% of the logic-cell area and 65% of the core of zero_detect16, because blade's row is a third taller and its domino cells are wider than the static gates,
- with no wire parasitics, the domino block's D[0] path to NZ is 26 ps faster than the kit block's at typ, and its clock path to NZ is 13 ps faster than the kit block's data path,
- at typ, zero_detect16 in standby leaks 13% less than the kit block on average and 43% less at the worst word. Its spread over words is small (1.7%), because the off foot cuts every pull-down path whatever the data,
- at slow (125 C), zero_detect16 leaks 18% more than the kit block on average, but its worst word leaks 29% less than the kit block's. The kit block's leakage depends strongly on the word (1.7 times between its mean and worst at slow), while the precharged domino block's does not.

tests/test_block_kit.py checks the state evaluation on a hand-made netlist of one domino-like cell and one static cell (tests/cases/kit_compare/), with a hand sum of the mean, the worst word with unequal states in both orders for D and for EN, and a missing state, overlapping states, a garbled value, a garbled function, a latch that is not cleared, a missing input level, a garbled netlist, a missing netlist for OpenSTA and a DEF whose component count disagrees, each of which must stop the script.

### Runs behind the comparison

| Figure | Run |
|---|---|
| zero_detect16 netlist, DEF and Liberty | `taskset -c 0,1 make JOBS=2` and `taskset -c 0,1 make block` on the tree of commit 5f5f209, with the uncommitted block/kit/ beside it, which neither reads |
| kit block placement and routing | `taskset -c 0,1 make block-kit` on the tree of commit 2aba026, 12 s |
| table | `taskset -c 0,1 make block-compare` on the tree of commit 2aba026, 21 s |
| delays of zero_detect16 | `make JOBS=7`, `make block`, `make block-kit` and `make block-compare` on the tree of commit 5bbd32e, whose Liberty tables have the present index; the rest of the table was the same as in the run above |
| hand sums | the state values read from both typ Liberty files and added by hand |

Not run: delays at slow, delays with wire parasitics, the kit block's DRC and LVS, and a leakage simulation of either block.
