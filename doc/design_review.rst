Design review
=============

Before any design work, reviewers who had only the requirements and the plan worked concrete cases through it and reported the faults that they could show, with schematic runs of their own. The table keeps each fault with its failing case, the fix or the reason for none, and the test or run that covers it. The figures of the failing cases are those of that review. Where the covering part comes in a later issue, the row says so, and its ``library:review`` row stays on signoff/pending.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DOM_OR4 with 1.0 um devices needs 21.4 uA of keeper current. The standard length (0.245 um) is below 2 Lmin, so the split of equation 3 has no solution, and with both lengths at Lmin no width of MKP1 reaches the target, because the current dips as MKP1 widens.
     - high
     - The form is chosen by measuring the Wmin/Lmin pair (I_PAIR). At or below it MKP2's length is trimmed upward from Lmin; above it the special case searches MKP1's width on the rising branch only; beyond what a 1.2 um MKP1 reaches, MKP2 widens too and the result is marked as a departure from the paper. A search with no bracket stops with the cell, the target and the reachable range.
     - tests/test_sizing.py (PDN widths 0.95, 1.0, 1.05 and 2.0 um; standard lengths 0.14, 0.2, 0.255 and 0.265 um; Kkeeper 0.5 on 0.55 um; both sides of each form boundary); spec row kkeeper_DOM_OR4. Done.
   * - R2
     - signoff's liberty check asks every data input of a latch-form cell for a hold arc, and the plan gave setup only.
     - high
     - hold_rising with a fall_constraint on every data pin, simulated by signoff through the late-fall race; a matching $hold in the Verilog model.
     - Every data pin of DOM_OR4, DOM_OR4_STD and DOM_AND2 carries setup_rising, hold_rising and setup_falling (doc/characterisation.md, Constraints), and the models carry ``$setuphold``. signoff's liberty check found no arc missing, and its arcs check passed every item with the hold arcs among them, at typ and slow in ``.ci/run`` on a clean clone of commit aa66a93 on two cores. The low-supply corners come with their Liberty (``library:liberty:typ_low_slow_low``). Done for typ and slow.
   * - R3
     - The twin noise margin row needs DOM_OR4_STD, and a row cell that the block does not use fails the routed check.
     - high
     - Route the block with the five first-release cells, then draw DOM_OR4_STD and swap it for one first-level DOM_OR4.
     - signoff spec noise_margin_twins and routed uses/DOM_OR4_STD. The block's first_or3 is DOM_OR4_STD (doc/block.md), and in ``.ci/run`` on a fresh clone of commit b0eb263 on two cores, routed passed every uses item with lvs on 65 devices, and noise_margin_twins passed at every corner (worst 2.60% at skew_hot). Done.
   * - R4
     - On a small core, ``tapcell -distance 19.2`` or ``38.4`` inserts no TAP, so wells stay untied.
     - high
     - ``tapcell -tapcell_master TAP -endcap_master TAP -distance 18``; TAP has SYMMETRY X Y (it has, see cells/TAP/TAP.lef).
     - signoff routed on zero_detect16 (three rows of 36 sites, doc/block.md), in ``.ci/run`` on a fresh clone of commit 0e1af60 on two cores: the flow placed a TAP at both ends of every row (6 TAPs), and uses/TAP, lvs and drc, with the kit's LU.a and LU.b, passed. Done.
   * - R5
     - Four Liberty corners at about 1,500 runs each and two OpenMP threads per ngspice run break the 60-minute CI budget.
     - high
     - One thread in every ngspice run, one process per table, a warm-started constraint search, small delay tables at the low corners (doc/characterisation.md, Index points).
     - The thread count is set in blade's own start-up file and in signoff's ``[spice] init``, and tests/test_views.py checks both. Each table runs in one ngspice process with a pool of ``--jobs`` processes, the constraint search is warm-started (doc/characterisation.md, Constraints), and CI prints each corner's time: in ``.ci/run`` on a clean clone of commit aa66a93 on two cores, 89 s at typ and 102 s at slow for the first release, and the whole run 686 s. The low corners come with their Liberty. Done for typ and slow.
   * - R6
     - The 1 ms hold transient at fs, 125 C without a largest step takes 142 s a run.
     - medium
     - The hold bench states its largest step (``.tran 1n 1m 0 10u``); the C dV / I_leak calculation stays as its second source.
     - benches/hold.sp (``.tran 1n 1m 0 10u``, 3 s for both supplies) holds hold_DOM_OR4, and the fault keeper_deleted fails it. The C dV / I_leak second source is not written yet. Open.
   * - R7
     - Halving one leakage state of DOM_OR4 is not reliably caught by signoff's arcs check, which compares three states within a factor of 1.35.
     - medium
     - A ``command`` fault on the project's leakage test, which holds every ``when`` state within 10% of ``blade leak``.
     - tests/test_leakage.py holds every ``when`` state of the four Liberty files within 10% of ``blade leak`` and cell_leakage_power at the worst state; the fault leakage_state_halved (``make liberty``, then ``make leakage-test``) fails it and names the state, in signoff's faults check; the worst-state pick has its own cases (both orders, equal worst states, a missing or garbled figure). Done.
   * - R8
     - A Monte Carlo second source at study size takes 29 CPU minutes, against 3 minutes for pytest.
     - medium
     - pytest compares sigma from two seed lists of 100 samples on one cell and one load.
     - That pytest case, with ``make mc``. Open.
   * - R9
     - At 1.05 um devices no grid length lies within 1% of the target, so a trim "until within 1%" never ends.
     - low
     - Every search stops at the nearest 5 nm grid point and records its residual in keeper.yaml.
     - tests/test_sizing.py at 1.05 um (MKP2 0.14 um, 1.44% below the target). Done.
   * - R10
     - The kit's cell_leakage_power is the mean of its states, while ours is the worst.
     - low
     - The datasheets set worst beside worst and mean beside mean.
     - The datasheet generator's test against the kit's Liberty, with the datasheets. Open.

Findings while building the first cells
---------------------------------------

These came up in the runs of tests/test_sizing.py at typ, against figures that the plan gave.

- The boundary between the general form and the special case lies at a standard length of 0.225 um (grid point nearest I_PAIR = 23.718 uA at typ), not 0.233 um.
- With MKP1 at most 1.2 um wide, the special case reaches 36.3 uA, not about 41 uA, so targets above that are departures from the paper.
- A Wmin/Lmin standard keeper gives at most 47.7 uA, so Kkeeper 0.5 on a 0.55 um PDN (55.6 uA) stops the build at the standard length. The Kkeeper 0.5 variants of the next release need a wider standard keeper, which stays on signoff/pending as ``library:release:kkeeper_0.3_0.5``.
- The DOM_OR4 layout holds an MKP1 of at most 0.3 um, so a special-case or departure keeper stops ``blade build`` with a message. DOM_OR4 at Kkeeper 0.1 is in the general form.

Second review of the plan
-------------------------

The cases of a second review came from reading the plan and the specification. Each was checked by the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After evaluation, a data input falls while CLK stays high, and nothing holds X low. It held: at sf, 125 C, 1.08 and 1.32 V, X of DOM_OR4 passes VDD/2 in about 1.5 us and Y falls (schematic runs of the sizing study, and ``signoff sim signoff/blade.toml fallen_data`` on the extracted DOM_OR4 without MKN: X peaks at 100% of VDD and Y drops by 100%). DOM_AND4 fails at every corner that was run, typ included. At fs, 125 C DOM_OR4 holds, because its four off NMOS leak more than MPRE.
     - high
     - MKN, X to F with its gate on Y, in every domino cell including the twin (doc/domino.md). It ends on F, so that it does not fight MPRE while the foot is off. The not-yet-drawn cells carry the rule in their rows on signoff/pending.
     - Spec rows fallen_data_x_DOM_OR4 and fallen_data_y_DOM_OR4 of signoff/blade.toml at sf (skew_hot) and fs (hot), 125 C, 1.08 and 1.32 V, and the fault mkn_deleted, which fails them while LVS still matches. Fixed for DOM_OR4.

Review of the MKN change
------------------------

The change went through the same kind of review as the plan: a reviewer with only the requirements, the plan and doc/domino.md worked cases through it, at schematic level and on the extracted DOM_OR4, and the figures below are from those runs. The DOM_AND2, DOM_AND4, DOM_OR8 and footless circuits in these cases are the reviewer's own, with assumed sizes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A footless cell has no F. With its source on VSS, MKN fights MPRE in every precharge after an evaluation: CLK fall to Y fall 267 ps against 153 ps at typ with a 20 ps edge.
     - medium
     - A CLK-gated NMOS in series with MKN to VSS (155 ps in the reviewer's run).
     - The footless cells of the next release, whose pending row holds the rule. Open.
   * - M2
     - In DOM_AND2 and DOM_AND4, every vector with CLK high and the function false can be held with Y high as well as low, and leakage differs by up to 2.1 times between the two (CLK & !A & B at hot). An operating point alone can settle in the wrong state.
     - medium
     - ``blade leak`` sets X and Y in each state and checks the state that settles; series cells split each such vector by Y. doc/domino.md says so.
     - ``blade leak`` and the leakage test, whose pending rows hold the rule. Open.
   * - M3
     - The planned latch-form Liberty is transparent while CLK is high, so it drops Y when the data falls, while the cell with MKN holds Y. signoff's logic check never lets the data fall while CLK is high.
     - low
     - The Verilog models hold Y (cells/DOM_OR4/DOM_OR4.v). The Liberty model limit is to be recorded with the characterisation, or a statetable form tried.
     - The characterisation issue, whose pending row names it. Open.
   * - M4
     - doc/domino.md said that MKN never fights MPRE. With a 1 ns CLK fall and the data low, the foot and MPRE conduct together, and the precharge takes 470 ps against 398 ps at typ.
     - low
     - doc/domino.md now says so. CLK energy is to be characterised with the data low as well as high.
     - The characterisation issue, whose pending row names it. Open.
   * - M5
     - The layout macro places MKN only where a parallel strip ends on F, so DOM_BUF cannot be drawn, and the series cells have no F beside X.
     - low
     - DOM_BUF ends its strip as VSS [CLK] F [A] X [MKN] F; the series cells run an F wire along the stack.
     - The pending rows of those cells. Open.
   * - M6
     - Powered up with CLK held high, a cell settles evaluated and MKN holds it, so the block's NZ reads 1 until the first CLK-low phase.
     - low
     - The block's port table states that NZ is valid only after one CLK-low phase.
     - The block, whose pending row holds the rule. Open.
   * - M7
     - The Monte Carlo study did not say whether its no-keeper reference keeps MKN, and the sigma increase moves from 9.4% to 11.0% with that choice (300 samples at tt).
     - low
     - Every variant, the reference included, carries MKN, which is among the mismatched devices.
     - ``make mc``, whose pending row holds the rule. Open.
   * - M8
     - blade's own Kkeeper measurement read build/extracted without checking that it was newer than the GDS. A netlist without MKN moves the arcs by less than the 5% that signoff allows, so a stale one would go unnoticed.
     - low
     - blade/measure.py refuses an extracted netlist that is older than the GDS or holds another number of transistors than the schematic.
     - tests/test_views.py (the same netlist, one older than the GDS, one short of a device). Fixed.

The reviewer also found these sound, by its own runs: Kkeeper 0.10095 with and without MKN; the DC noise margin unchanged at seven corners, with the split keeper within 2.6% of a standard keeper of the same Kkeeper (442 against 431 mV at skew_hot); hold droop 0.043% at fs, 125 C; the keeper-deleted fault still caught (X below 0.9 VDD in 76 to 80 ns); setup and hold boundaries moved by at most 1.4 ps; evaluate arcs 0.8 to 3.6% slower; no worse charge sharing in DOM_AND4. MKN costs area: DOM_OR4 is eleven sites wide with it and ten without (the layout macro with and without the patch of the fault mkn_deleted).

Review after the first cells
----------------------------

The first cells were run against sg13g2_or4_1 on extracted netlists and swept at schematic level over the DOM_OR4 sizes, and a new user's path through the command line was tried. The failing cases give that review's figures. Where our own runs later gave other figures, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - DOM_OR4 is slower than sg13g2_or4_1 at FO4: A to Y 122.2 against 112.5 ps at typ (1.09 times) in the review. benches/kit_compare.sp, with both cells and their four sg13g2_inv_1 loads extracted by ``signoff extract`` and an 18.6 ps slew, gave 107.1 against 88.2 ps (1.21 times) and CLK to Y 1.31 times for the same cell.
     - high
     - DOM_OR4 is sized from the output-stage study (``python -m blade.study output_stage DOM_OR4``), in the general form of the keeper, with MINVP as fingers.
     - Spec rows speed_DOM_OR4, speed_clk_DOM_OR4 and standby_leak_DOM_OR4 of signoff/blade.toml on benches/kit_compare.sp, and doc/reports/output_stage_DOM_OR4.md. The resized cell gives 0.976 and 1.080 at typ, so both speed rows pass. Its worst precharge vector leaks 1.154 times the kit gate's mean at typ and 1.391 times at slow, so standby_leak_DOM_OR4 stands on signoff/pending.
   * - C2
     - The DOM_OR4 macro stops at an MKP1 wider than 0.3 um, so the special case never reaches layout.
     - high
     - MKP1 is drawn as one or more fingers up to 1.2 um.
     - tests/test_layout.py builds DOM_OR4 from tests/cases/dom_or4_special.yaml (1.5 um PDN, MKP1 0.71 um in the special case) in a copy of the tree and holds signoff's drc and lvs items of it. Fixed.
   * - C3
     - ``blade build`` wrote cells/ while ``blade check`` read build/views/; a build with a bad cell name rewrote the views of the good one first; a size file that is not UTF-8, a folder in its place and ``--views`` outside the project ended in tracebacks.
     - medium
     - One view folder (build/views) for both commands, every input checked before anything is written, a message and a non-zero exit for each bad input, and a time limit on ``blade check``'s signoff calls.
     - tests/test_cli.py, one case each, on copies of the tree. Fixed.
   * - C4
     - DOM_OR4's least DC noise margin lies at fs, 125 C and 1.08 V (363 mV with all four inputs), which no locked corner held.
     - medium
     - Rows noise_margin_twins_hot_low and noise_margin_DOM_OR4_hot_low in the locked limits.
     - Those rows, on benches/noise_margin.sp. ``signoff sim signoff/blade.toml noise_margin`` on the tree of commit 5c7791f gave DOM_OR4 360.0 mV and DOM_OR4_STD 356.8 mV at hot with 1.08 V, the least of every corner run, and a difference of 0.91%. Done.
   * - C5
     - The twins hold the same Kkeeper at typ only (0.127 against 0.116 at sf, 1.08 V, 125 C).
     - low
     - None to the design. The noise margin bench prints both Kkeeper values at every corner.
     - The noise margin bench, which prints dom_or4_kkeeper and dom_or4_std_kkeeper beside the margins at every corner (doc/domino.md, Noise margin of the split keeper). The same run gave 0.1267 against 0.1156 at skew_hot and 0.0909 against 0.1071 at slow_low, with the margins 2.6% and 2.1% apart. Done.
   * - C6
     - Cases 2 (no check that data rises before CLK falls) and 3 (the CI budget of the whole list at four corners) of the second review had no answer.
     - medium
     - A setup_falling arc with a rise_constraint on every data pin, and a 20-minute characterisation budget for the whole list.
     - Case 2: every data pin carries setup_rising, hold_rising and setup_falling; tests/test_sta.py shows a data rise just before CLK falls failing setup_falling in the block, and no such check without the arc; tests/test_setup_falling.py compares one setup_falling entry of DOM_OR4 with a plain sweep (56.25 ps against 57 ps). Case 3: the run cost was measured on the extracted DOM_OR4 at each corner, and the projection of the whole list is 2,070 core-seconds, 17.3 minutes on 2 cores (doc/characterisation.md, Cost and budget). Done; the projection is checked again when the low corners and the later cells are characterised.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At the plan's table sizes the whole list is 19,000 to 24,000 characterisation runs, 63 to 178 minutes on two cores, and a point changed with ``alterparam`` and ``reset`` costs 0.97 s because the models are read again.
     - high
     - Sources changed with ``alter``, never ``reset``; the run cost measured on the extracted DOM_OR4 at slow_low first; constraint tables cut to about 0.1 s a run.
     - Sources are changed with ``alter`` in one pipe-mode session a table, never ``reset``. The cost of a run on the extracted DOM_OR4 was measured first at every corner (0.089 s at typ to 0.178 s at slow_low, commit 39d680d), and the constraint tables were brought to about 5 runs a point by prediction, a resolution that grows with the ramp and sharing between alike inputs (doc/characterisation.md, Cost and budget). CI prints each corner's time. Done.
   * - D2
     - A Liberty latch with enable CLK drops Y when the data falls with CLK high (0, 1, 0 in Icarus Verilog), while the cell holds Y.
     - high
     - The model sets Y on CLK and the function and clears it on !CLK; the characterisation picks a Liberty form that says so and reads it back into Yosys.
     - The latch holds its own state in data_in (``data_in : "A | B | C | D | IQ"``, clear on !CLK; doc/characterisation.md, The Liberty form of a domino cell). tests/test_verilog_model.py reads the written Liberty into Yosys and runs CLK high with the data 0, 1, 0 in Icarus for DOM_OR4 and DOM_AND2 (B high): Y holds until CLK falls. The generated models pass the same sequence, and a transparent latch (tests/cases/domino/transparent_latch.lib) fails it. signoff's logic check passed on both Liberty files. Done.
   * - D3
     - OpenSTA disables a precharge arc written as clear unless ``sta_preset_clear_arcs_enabled`` is set, so a two-stage chain with a 50 ps low phase showed no violation.
     - high
     - Every STA script sets the variable, or the arc takes a form that OpenSTA times by default; a test with a short low phase must fail.
     - The precharge arc is ``falling_edge``, which OpenSTA times by default, and block/sta.tcl also sets the variable. tests/test_sta.py on the Liberty that ``make`` builds: at a 50 ps CLK low phase the second level's fall constraints fail (second_or -0.040 ns at typ, -0.084 ns at slow; enable_and/A -0.050 and -0.100 ns), and a copy without the precharge arc shows none. OpenSTA 3.1 also opened the data arcs on CLK's fall when the evaluate arc came first, so the writer puts the precharge arc first and sta.tcl stops on the other order (F1 below). Done.
   * - D4
     - The special case does not lower the loop gain where the inverter switches: 38.5 against 19.3 uS at Y = 0.6 V, delay sigma 1.243 against 1.164 ps in 200 samples, and the noise margin 4.6% above the twin's at hot.
     - high
     - The study reports the keeper's current and transconductance at Y = VDD/2 against its twin for both forms, and doc/domino.md states the result. The Kkeeper 0.1 cells stay in the general form.
     - The keeper table of doc/reports/output_stage_DOM_OR4.md (general form 1.42 to 1.56 times the twin's transconductance at Y = VDD/2, special case 1.99 times at a 1.5 um PDN), and the Monte Carlo study for the delay sigma (``library:study:montecarlo``). The sizing follows the brief's topology. Open: the paper takes the loop gain at the inverter's logic threshold, where the split keeper raises it (E4), so whether the delay sigma still falls is for the Monte Carlo study (``library:review:D4``).
   * - D5
     - The discharged state of a fast cell leaks 1.6 to 2.5 times more than the present cell's, and a block cannot reach it through its ports.
     - medium
     - The standby state stays precharge; every state is measured and reported.
     - The four states in doc/reports/output_stage_DOM_OR4.md and in benches/kit_compare.sp; Liberty ``when`` states with the characterisation. Done for the study.

Findings while resizing DOM_OR4
-------------------------------

These came up in the runs of the output-stage study, the comparison bench and the layout tests.

- The review's ratio of 1.09 for the first DOM_OR4 was not reproduced. benches/kit_compare.sp gave 1.21 on the same cells, with the kit's 18.6 ps slew and four extracted sg13g2_inv_1 on each output.
- No point of the general form meets the delay goals and the standby leakage goal together. The off MINVP sets most of the precharge leakage at slow, and the same device sets the evaluate delay (doc/domino.md, Comparison with sg13g2_or4_1).
- The schematic with the study's wiring stand-ins (1.5 fF on X, 1 fF on Y) gave delay ratios 3% (A to Y) and 7% (CLK to Y) above the extracted cell's at the chosen point. The study therefore builds and extracts every front point within 1.1 times the delay goals before it chooses.
- In one candidate of the study (PDN 1.0 um, MINVP 2.4 um) at slow, the operating point of the comparison bench needed gmin stepping and settled the eval-idle instance with X low. The deck's state check stopped the run, and no figure of the wrong state was printed. Every DOM_OR4 instance of the deck now starts the operating point from its own X and Y levels.
- The project's figure reader took a number from the next line where a printed name had no value. It now reads within one line.
- The nine-site layout draws a PDN of at most 1.785 um. The study's 2.0 um points (departure form) are schematic only.
- The precharge figures with and without MKN in M4 (470 against 398 ps) were not reproduced. benches/precharge_edge.sp with a 1 ns CLK fall gives 362 against 322 ps for the present DOM_OR4 at typ (doc/domino.md).

Findings while drawing DOM_AND2 and routing the block
-----------------------------------------------------

These came up in the output-stage study of DOM_AND2, the comparison bench, the DOM_AND2 benches and the first runs of the zero-detect block.

- ``make test`` ended every stage's recipe line with the ``echo`` of its time, so the line's status was that of the ``echo``, and neither a failing pytest nor a SIGNOFF FAIL stopped CI. Each stage now prints its time and then exits with the stage's own status.
- With DOM_AND2 added, the operating point of benches/kit_compare.sp needed gmin stepping, which drops every node set, and every eval-idle instance of both cells settled with X low. The deck's state check stopped the run before any leakage figure was printed. The timing instances now start from their own X and Y levels as well, and the direct solution converges.
- For DOM_AND2 the extracted cell is faster than its schematic with the study's wiring stand-ins, where DOM_OR4's was about as fast. At the chosen point A to Y is 0.971 times the kit gate's extracted against 1.025 on the schematic, and CLK to Y 1.086 against 1.192. The first sweep's grid was too coarse near the goals, so the best extracted points lay between its steps, and a finer sweep was run (doc/reports/output_stage_DOM_AND2.md).
- The charge-sharing hand estimate, charge conservation between X at VDD and N1 at 0 V over their extracted capacitances, gives a droop of 27.3% of VDD at typ against the bench's 0.39%. A's rising edge supplies most of N1's charge through the gate of MA, and MA turns off a threshold below A before the two nodes meet. The case stands in pytest as a listed miss (doc/domino.md, Charge sharing in DOM_AND2).
- N1 is not at VSS when evaluation starts. During precharge MKN and the high B join X, F and N1 until Y falls (0.35 V at typ), and B's fall then couples N1 to -0.13 V. Y peaks at the end of A's edge at every corner, so the row charge_sharing_DOM_AND2 measures A's coupling into Y as much as the droop of X.
- The block uses every filler only because of where the placer leaves its gaps. The filler sweep of doc/block.md shows one core of the earlier DOM_AND2 without FILL1, so a change of a cell's width or pins can fail ``routed`` until the core is chosen again.
- The library has no tie cell, so a constant input of a block is left on its supply net unrouted and LVS of the block fails. TIEHILO stays on signoff/pending.
- The layout hunk of the fault mkn_deleted cuts MKN from the end of the strip, where DOM_AND2 has F, and the fault builds only DOM_OR4. A fault that removes DOM_AND2's MKN needs its own patch.
- In the extracted stage of the study, the loop that copies the project's folders reused the name of the cell's figure prefix, and the first run stopped with a KeyError before any point was measured. It was found on that first run and fixed before the study ran.

Findings while drawing DOM_OR4_STD and writing the noise bench
--------------------------------------------------------------

These came up in the first runs of benches/noise_margin.sp, in reading the notes beside it and in the layout runs of DOM_OR4_STD.

- In a first version of the bench, both twins shared one DC sweep. Where one cell's keeper lost, the solver restarted the whole circuit and the other cell flipped at the same sweep point, so the two margins agreed to 0.01 mV at hot with 1.08 V. Each cell now has its own source and its own sweep, and the twins then differ by 0.9% there.
- The note on the skew_hot corner in signoff/blade.toml, and the reason for MKN in doc/domino.md, called sf fast NMOS and slow PMOS. In the kit's models mos_sf has the higher NMOS threshold, so sf is slow NMOS and fast PMOS, which is the case where an off PMOS leaks more into a low X than the off pull-down leaks out of it. The corners and rows were right, and only the words were changed.
- The first run of the fault twin_keeper_doubled stopped noise_margin_twins_hot_low with "the output stays below 0.54 V up to the sweep's end at 0.41 V". The 2 mV sweep had left the precharged branch 1 mV before the keeper lost, and the 0.05 mV sweep, which then ran only 1 mV past that step, ended before Y rose. The margin search failed as it must, rather than report the end of the sweep. The second sweep now runs 12 mV past the first one's step, and the twin's margin there is 410.0 mV, 1.0 mV past the coarse step. The library's own figures did not move.
- The locked noise rows carry no corner list, so they run at every corner of the configuration, skew_hot among them. A row of our own for the twins at skew_hot would repeat noise_margin_twins there, and none was added.
- The domino generator drew DOM_OR4_STD at PDN and foot 1.785/0.13 um, MINVP 0.93/0.18 um, MPRE 1.0/0.18 um and MKP 0.15/0.5 um without stopping, and the cell failed Gat.d and Cnt.e. The Activ of MPRE's source reached below the single MINVP finger and came within 0.045 um of the X pad. DOM_OR4 and DOM_AND2 failed in the same place. Every MPRE wider than 0.975 um beside a single finger does this where the X lane lies on its upper track (PDN 0.925 to 1.035 um and 1.37 to 1.785 um). That Activ now steps down to MPRE's height only past the pad, and MPRE's source widens by 0.04 to 0.09 um to keep Act.c. The library's cells are drawn unchanged, and the point is a case of the layout sweep for DOM_OR4 and DOM_OR4_STD (doc/domino.md, DOM_OR4_STD).

Review of the block and the twin
--------------------------------

After DOM_OR4 was resized, DOM_AND2, the zero-detect block and DOM_OR4_STD were built (main at 0d6251e), a review ran ``.ci/run`` on a clean clone, a comparison with the kit's gates on extracted netlists, a new user's path through the README, a random draw of single faults on the routed block, and a reading of the benches against the paper. The failing cases give that review's figures, and the covering runs are ours.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - CLK of first_or3 tied high, a cell that never precharges, passed the block testbench, which applied D = 0 only while the outputs were still unknown. Of 86 single faults on the routed netlist, CLK tied high survived on all five OR cells.
     - high
     - A zero word, with EN low and high, after every other word of the testbench (870 evaluations).
     - The fault or_clock_tied_high of signoff/blade.toml (CLK of first_or3 on 1'b1 in the RTL, must stop ``make block-sim`` at ``evaluate D=0000 EN=1: NZ=1``), and the five CLK-high cases of tests/test_block.py. A probe at commit 87dfe8c tied every input pin of every logic cell in the routed netlist to each supply in turn: the earlier testbench missed the five CLK-high faults of 58, the present one none. The review's 11 other survivors are equivalent circuits (doc/block.md, Function). Done.
   * - E2
     - ``blade build DOM_OR4 --views build/alt`` wrote its views to build/alt and its GDS over build/gds/DOM_OR4.gds, so ``blade check`` paired the new GDS with the old views and failed LVS. ``--views .git/x`` was taken.
     - medium
     - Every cell's GDS is drawn beside its views (VIEWS/CELL/CELL.gds), so a build elsewhere leaves build/views and its GDS as they were. ``--views`` into .git or cells/ is refused. The README says where ``blade`` lies after ``make``.
     - tests/test_cli.py: a build with ``--views build/alt`` leaves build/views byte-equal, and a following check pairs the default GDS, CDL and LEF; seven ways into .git and three into cells/ are refused with nothing written. Done.
   * - E3
     - speed_DOM_AND2 set DOM_AND2's faster input (A, next to X) against the slower input of sg13g2_and2_1. B to Y was 93.86 ps against and2_1's 90.64 ps, 1.036 at typ, while the row printed 0.969.
     - high
     - benches/kit_compare.sp times every data input of each cell and of its kit gate, and its post script (``python -m blade.speed``) sets the slowest of the cell against the slowest of the kit gate in every speed row. The output-stage study uses the same pick, and DOM_AND2's study was run again with it.
     - Rows speed_DOM_OR4 (0.977, its four inputs within 0.1 ps) and speed_DOM_AND2 (B to Y 93.9 ps against B to X 90.5 ps, 1.038) at typ, from ``signoff sim signoff/blade.toml kit_compare`` at commit 92e0829, and tests/test_kit_compare.py (the pick in both orders of two unequal inputs, on the deck with its wiring swapped and on hand values). The study found no general-form point that meets the slowest-input goal with standby_leak_DOM_AND2 (doc/domino.md, Comparison with sg13g2_and2_1), so DOM_AND2 keeps its sizes and speed_DOM_AND2 stands on signoff/pending. Done, with the row open.
   * - E4
     - doc/domino.md said that the paper's analysis looks at the keeper with Y low. The paper takes Gm,KEEPER at the inverter's logic threshold (Section III), where the split keeper of DOM_OR4 has 15.72 uS against the twin's 10.55 uS.
     - high
     - doc/domino.md (Keeper form and loop gain) and the README state that by the paper's own measure the split keeper raises the loop gain in SG13G2, with the study's keeper table and the reason. D4 is open again.
     - The keeper tables of doc/reports/output_stage_DOM_OR4.md and output_stage_DOM_AND2.md; ``library:review:D4`` stays on signoff/pending until the Monte Carlo study answers whether the delay sigma falls. Done for the notes.
   * - E5
     - The twins share Kkeeper only at typ (split over twin +9.6% at skew_hot, -15.1% at slow_low), so most of the 2.6% at skew_hot was Kkeeper drift, and the 5% row would pass a twin about 20% off.
     - high
     - benches/noise_margin.sp matches a copy of the extracted twin to the split's Kkeeper at each corner by MKP's length and prints the difference against it. Row noise_margin_twins_matched of the project, at most 2%, at every corner and at hot with 1.08 V. doc/domino.md gives the topology and the drift part of every corner and the reasons for both limits.
     - Rows noise_margin_twins_matched and noise_margin_twins_matched_hot_low: at commit e8ceedf the largest figure was 1.13% at hot, against 1.78% as built there and 2.60% as built at skew_hot (1.04% matched). tests/test_noise_margin.py holds a second source (the twin's netlist with MKP written at the matched length, 493.97 against 493.99 mV). Done.
   * - E6
     - The special-case DOM_OR4 of the layout test was held to DRC and LVS only, never to its Kkeeper.
     - medium
     - The test measures the extracted cell's Kkeeper at typ with blade's keeper bench.
     - tests/test_layout.py holds it within 0.09 to 0.11, the kkeeper rows' limits (the review measured 0.1000). Done.
   * - E7
     - blade/measure.py took a netlist one transistor short when both the GDS and the schematic were missing; blade/noise.py had no case of two crossings, of a start at the level or of a wrong fine step, and did not read the Kkeeper values; blade/liberty.py resolved a duplicate cell, a duplicate ``when`` state and a two-number value silently; the twins' one-step check had no case just past one step.
     - medium
     - A blade cell's extracted netlist needs the GDS and the CDL of its own build, and a kit cell's is counted against the kit's CDL; blade/noise.py checks the fine step and reads and checks every Kkeeper; blade/liberty.py refuses the three cases; the one-step check is a function of blade.measure.
     - tests/test_views.py, tests/test_noise_margin.py, tests/test_liberty.py (tests/cases/liberty/duplicate_cell.lib, duplicate_when.lib, two_numbers.lib) and tests/test_kkeeper.py, one case each, failing where they must. Done.

Findings while characterising
-----------------------------

These came up while ``blade char`` was written and its Liberty was read by OpenSTA and re-simulated by signoff. The figures are from our own runs.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With the evaluate arc (``rising_edge``) written before the precharge arc on Y, OpenSTA 3.1 opened the latch's data arcs on CLK's fall. A data rise at 0.9 ns into the 1 ns high phase of zero_detect16 passed every check at typ, where with the precharge arc first it fails at first_or0/A, second_or/A and Z.
     - high
     - The Liberty writer puts the precharge arc first on every domino output, and block/sta.tcl stops when a data arc of the linked cells is not opened on CLK's rise.
     - tests/test_liberty_writer.py (results in either order give the precharge arc first, and sta.tcl passes the written file) and tests/test_sta.py (the order check, both orders). Done. The rule rests on OpenSTA 3.1's behaviour.
   * - F2
     - With each run's largest step at a tenth of the input ramp, Y's slew at 1 fF was 17.9% above signoff's ngspice figure (DOM_AND2, CLK to Y at a 640.8 ps slew, typ) and 14.7% (DOM_OR4_STD, D to Y at 1263 ps, slow), because ngspice's measures interpolate between the points it keeps and Y's fast edge had few of them.
     - high
     - The largest step also follows Y's expected edge at the run's load (doc/characterisation.md, Runs).
     - signoff's arcs check at typ and slow on the rebuilt files, 204 items passed in ``.ci/run`` on a clean clone of commit aa66a93. Done.
   * - F3
     - The hold_rising search at slow data edges moved by up to 90 ps between a largest step of 3 ps and one of a twentieth of the ramp, because it read Y at a fixed time and the reading was interpolated.
     - medium
     - The criterion reads the time at which Y crosses half VDD against the allowed push-out, which varies smoothly with the separation, and constraint runs cap their step at 25 ps. The two steps then agreed within the resolution (42 ps at the slowest edges).
     - doc/characterisation.md, Constraints. Done.
   * - F4
     - A secant search needed 8 to 14 runs a point, because Y either holds or flips once the keeper lets go of X, so each criterion is close to a step in the separation.
     - medium
     - A prediction from the neighbouring answers, a bracket by doubling, halving to a resolution that grows with the ramp, and shared tables for alike inputs of a parallel network (checked at one point).
     - tests/test_char.py (the search on steps on either side, one step past its bracket, a search that does not settle, a garbled run, and an RC case with a known answer); 71 to 88 runs a table in the first-release run. Done.
   * - F5
     - pytest took 210 s on two cores in ``.ci/run`` on a clean clone of commit 519036c, above the plan's 3 minutes, and 163 s in the next run (commit 415a50b, the same two cores), so it lies at the budget and past it when the machine is busy. The leakage test's 16 operating points (four cells at four corners) add about 17 s, and the comparison bench's state cases, each a run of the bench, about 40 s.
     - medium
     - None yet. The bench's state cases could share one run of a deck that holds every damaged state, and the leakage test's cells could share one deck a corner.
     - Open.
   * - F6
     - On the kit's index INV_X1's tables read up to 18% from ngspice between points (typ_low, 1.574 ns, 12.2 fF).
     - high
     - Each kind of cell takes the index study's points (doc/characterisation.md, Index points).
     - tests/test_between_points.py at four corners. Done.
