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
     - signoff liberty and arcs on DOM_OR4 and DOM_AND2 at every Liberty corner, in the characterisation issue. Open.
   * - R3
     - The twin noise margin row needs DOM_OR4_STD, and a row cell that the block does not use fails the routed check.
     - high
     - Route the block with the five first-release cells, then draw DOM_OR4_STD and swap it for one first-level DOM_OR4.
     - signoff spec noise_margin_twins and routed uses/DOM_OR4_STD, with the block. Open.
   * - R4
     - On a small core, ``tapcell -distance 19.2`` or ``38.4`` inserts no TAP, so wells stay untied.
     - high
     - ``tapcell -tapcell_master TAP -endcap_master TAP -distance 18``; TAP has SYMMETRY X Y (it has, see cells/TAP/TAP.lef).
     - signoff routed (uses/TAP, lvs, drc), with the block. Open.
   * - R5
     - Four Liberty corners at about 1,500 runs each and two OpenMP threads per ngspice run break the 60-minute CI budget.
     - high
     - One thread in every ngspice run, one process per table, a warm-started constraint search, 5 by 5 tables at the low corners.
     - The thread count is set in blade's own start-up file and in signoff's ``[spice] init``, and tests/test_views.py checks both. The characterisation time is measured with the characteriser. Open.
   * - R6
     - The 1 ms hold transient at fs, 125 C without a largest step takes 142 s a run.
     - medium
     - The hold bench states its largest step (``.tran 1n 1m 0 10u``); the C dV / I_leak calculation stays as its second source.
     - benches/hold.sp (``.tran 1n 1m 0 10u``, 3 s for both supplies) holds hold_DOM_OR4, and the fault keeper_deleted fails it. The C dV / I_leak second source is not written yet. Open.
   * - R7
     - Halving one leakage state of DOM_OR4 is not reliably caught by signoff's arcs check, which compares three states within a factor of 1.35.
     - medium
     - A ``command`` fault on the project's leakage test, which holds every ``when`` state within 10% of ``blade leak``.
     - The leakage_state_halved fault and the worst-state tests, with the characterisation. Open.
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
