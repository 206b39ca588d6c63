# blade

blade is a small domino cell library for IHP SG13G2 on its own 5.04 um row, built for low standby leakage. Every domino cell is footed and uses the split keeper of Alioto, Palumbo and Pennisi ("A Simple Keeper Topology to Reduce Delay Variations in Nanometer Domino Logic", ISCAS 2012, Section III): the keeper PMOS is two devices in series, MKP1 driven by Y at minimum length and MKP2 as its source degeneration with its gate on VSS. The paper splits the keeper to lower the loop gain of keeper and output inverter at the same keeper ratio Kkeeper. In SG13G2 the loop gain falls with Y low but rises at the inverter's switching point, where the paper takes it, and the Monte Carlo study is to show what that does to the delay sigma (doc/domino.md). DOM_OR4_STD is DOM_OR4 with a single keeper PMOS sized to the same measured Kkeeper at typ, kept as the reference against which the split keeper's noise margin is measured.

The layout comes from KLayout Ruby macros, and Python drives ngspice, the CDL and LEF writers and the tests. The row template is described in doc/template.md.

## Set-up and use

Two commands do all the set-up and run everything:

    make          # builds every cell from source: sizing, CDL, GDS, LEF, extraction, Liberty (the main job)
    make test     # what make does, then the zero-detect block and its timing, pytest and signoff run signoff/blade.toml

`make` creates a Python environment in build/venv from `$PYTHON_EXE` (/opt/eda/bin/python3 where that is unset), which carries the klayout module, and installs the package with its `blade` command there. `blade` is therefore found only as build/venv/bin/blade, and the commands in the table below are typed as shown after `. build/venv/bin/activate` (or with build/venv/bin/ in front). CI runs `.ci/run`, which checks the tools, calls `make test` and prints the time of each stage and then signoff/pending.

| Command | What it does |
|---|---|
| `blade build DOM_OR4 --kkeeper 0.1` | measures the pull-down and keeper currents in ngspice, sizes the keeper, writes the CDL and keeper.yaml, draws the GDS and writes the LEF from it, all into build/views/CELL/ |
| `blade check DOM_OR4` | runs `signoff extract` and signoff's drawn checks on the cell as last built, and prints the items of that cell (half a minute to a minute; it rewrites build/signoff/blade/report.json) |
| `blade char --corner typ --corner slow --vdd 1.2` | characterises every built cell on its extracted netlist in ngspice, stores each corner's results in build/char/CORNER.json and writes build/lib/blade_typ_1p20V_25C.lib, build/lib/blade_slow_1p08V_125C.lib and the Verilog models into build/views/CELL/ (doc/characterisation.md; about a minute on 8 cores, `--jobs` sets the ngspice processes) |
| `blade char --vdd low` | the same at typ_low (0.90 V, 25 C) and slow_low (0.81 V, 125 C), into build/lib/blade_typ_0p90V_25C.lib and build/lib/blade_slow_0p81V_125C.lib; `make` runs both |
| `make liberty` | runs `blade char --rewrite` for all four corners, which writes the same Liberty and Verilog files from build/char/CORNER.json with no simulation, and stops where a results file is missing or unreadable |
| `blade leak --state precharge --state eval-idle` | each logic cell's static power in each state (precharge, eval-idle, evaluated, discharged, or all) at typ or `--corner`, from VDD and from all sources with the inputs at VDD, with the X and Y levels that each state settled at and the worst state; `--json FILE` writes the same for scripts (doc/characterisation.md, Capacitance, energy and leakage) |
| `make block` | synthesises block/zero_detect16.v in Yosys, places and routes it in OpenROAD and merges the cell GDS into build/block/zero_detect16.gds (doc/block.md) |
| `make block-sim` | runs the block's testbench in Icarus Verilog on the routed netlist |
| `make block-sta` | times the routed block in OpenSTA at typ and slow, from build/lib/blade_typ_1p20V_25C.lib and build/lib/blade_slow_1p08V_125C.lib as `make` writes them (doc/block.md, section "Timing"); `make test` runs it after `make block` |
| `make block-leak` | the routed block's standby leakage with CLK low at typ and slow, summed from the Liberty states of its cells and simulated on their extracted netlists joined by the routed nets; the two must agree within 10% (doc/block.md, section "Standby leakage") |
| `python -m blade.index_study` | the index study that the delay tables' index points come from: every delay arc of every logic cell over a dense grid at all four corners, and the fewest points of each kind of cell that read it within 3.5% or 1.4 ps between them; writes doc/reports/liberty_index.md (about 10 minutes on 6 workers, not run in CI) |
| `python -m blade.index_study --check` | reads every delay and slew table of build/lib between its index points against a run there, and writes doc/reports/liberty_between_points.md (about 3 minutes on 6 workers, not run in CI) |
| `python -m blade.study output_stage DOM_OR4` | the output-stage study that a domino cell is sized from (DOM_OR4 or DOM_AND2): a schematic sweep, then its front built and extracted; writes doc/reports/output_stage_CELL.md and its tables (about an hour for DOM_OR4 and half an hour for DOM_AND2 on 4 workers, not run in CI) |

`blade build` and `make` write the GDS, CDL, LEF and keeper.yaml of each cell into build/views/CELL/, the folder that signoff/blade.toml and `make block` read, so `blade check` always checks the last build. signoff's `rebuilt` check holds the committed views in cells/ equal to the rebuilt ones. `make update` is the way to refresh them. It copies the CDL, LEF, keeper.yaml and Verilog model of each cell from build/views/ into cells/, and the Liberty files from build/lib/ into lib/, for a commit. The GDS is never copied or committed.

`blade build` checks every cell name, the Kkeeper (between 0 and 1) and the views folder before it runs anything. `--views` may name another folder inside the project, outside .git and cells/. The GDS is then drawn into that folder beside the views (build/alt/CELL/CELL.gds for `--views build/alt`), and the default views and GDS are left as they were. `blade check` and `make block` read only build/views, so a build elsewhere is checked by neither. A build writes the views and GDS of every cell named, or none of them when any step fails. It adds TAP where its GDS or views are missing, because signoff checks every cell between taps. `blade check` needs the GDS, CDL and LEF of the cell and of TAP in build/views/, and gives each signoff call 900 s (`--time-limit`) before it stops that call as hung.

## Tools

The project needs these tools on the machine: `signoff`, KLayout 0.30, ngspice 45, Magic, netgen, Icarus Verilog, Yosys with its built-in read_slang, OpenROAD, OpenSTA (`sta`), GNU make and patch, and the IHP SG13G2 kit under `$PDK_ROOT`. Set `PDK=ihp-sg13g2` for any hand run of ngspice with the kit's .spiceinit.

`signoff` is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run signoff/blade.toml` is signed off; `SIGNOFF OPEN` means that every open item stands on signoff/pending, which CI prints.

Where the brief names tools that the library does not run, these stand in:

- LVS: the brief names the kit's KLayout LVS deck. signoff's `lvs` check extracts each cell with Magic and matches it in netgen, and falls back to the kit's KLayout deck only for devices that Magic cannot extract. blade cells hold none of those, so Magic and netgen do the work.
- Extraction: the brief names klayout-pex, which is served here only for Python 3.12 and is not installed. The project characterises the netlist that `signoff extract` writes (Magic), because signoff re-simulates that netlist and other extractions differ by more than its 5% bar.
- DRC: `blade check` runs the kit's KLayout decks through signoff, which leaves the density rules out unless a cell sets `density = true`, as `run_drc.py --no_density` does.

## Layout of the repository

| Path | Holds |
|---|---|
| blade/ | the Python package: command line, sizing, ngspice runs, CDL and LEF writers, the output-stage and index studies, the Liberty reader and writer (on liberty-parser) and the Verilog model writer |
| layout/ | the Ruby macros: template.rb (rules and row), devices.rb (strips, contacts, pins), domino.rb, one macro per cell in layout/cells/ |
| cells/CELL/ | size file, committed CDL, LEF, keeper.yaml and Verilog model of each cell (DOM_OR4_STD reads the size file of DOM_OR4) |
| lib/ | the committed Liberty files, one a corner (doc/characterisation.md) |
| lef/ | the site LEF |
| benches/ | SPICE benches for the specification rows, and the comparison with sg13g2_or4_1 and sg13g2_and2_1 |
| block/ | the zero-detect block: RTL, testbench, Makefile, OpenROAD flow with its track, tap and power-grid steps, and the GDS merge |
| signoff/ | blade.toml, the locked blade.limits.toml and pending |
| tests/ | pytest files, the tests' own inputs in cases/, and the planted faults in faults/ |
| doc/ | template, domino notes, block note, design review, and the generated study reports in doc/reports/ |
