# SIRET

SIRET sizes gain-cell eDRAM bit cells on IHP SG13G2 from a small target file and proves each sized cell on a laid-out, extracted block. The first cell is a 2T gain cell for 85 C: a thick-oxide PMOS write device (sg13_hv_pmos) that holds the storage node with little leakage, and a core PMOS read device (sg13_lv_pmos) whose gate is the storage node. The sizing search chooses the sizes in `sizes/NAME.tcl` from the target, and from them the project writes an xschem schematic and symbol of the bit cell, an 8x8 array schematic, a KLayout layout of the cell from the kit's PCells and a mirrored 8x8 array of it, and signs them off. Sign-off runs the write, read, disturb, retention and leakage benches in `benches/` on the extracted cell over the five corners, -40 C and 85 C, and 40 mismatch samples, and a pattern test of 8 row writes and 8 row reads on the extracted 8x8 array. Planted faults in `tests/faults/` are applied to a copy of the project in every sign-off run.

## Set-up

The machine needs Tcl 8.6 with tcltest, Python 3 with venv, GNU make, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and KLayout, xschem, ngspice, Magic, Netgen, OpenROAD, Icarus Verilog and Yosys on the PATH. `make` installs pytest, the klayout module and CACE 2.13.0 into `build/venv`. It also needs the sign-off command `signoff`, which runs the kit's DRC deck, LVS, extraction and the specification's rows. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

    make          # views, layouts and sign-off of the default target gc2t_85c
    make test     # unit tests, then every target built from source and signed off

`tclsh siret/siret.tcl size targets/gc2t_85c.target` is the sizing search. It walks a fixed grid of MW and MR sizes, SN finger lengths and VWWL_ON levels against the target, the specification's limits in `signoff/gc2t_85c.limits.toml` and the project's mr_stress row in `signoff/gc2t_85c.toml`, and writes `sizes/gc2t_85c.tcl` and the predicted table `build/gc2t_85c/predicted.md`. It predicts each point with the wiring of reference cells that it draws with the layout generator and extracts with our extractor, and it draws and extracts each candidate it takes through mismatch. `make NAME=gc2t_85c size` writes the sizes to `build/sizes/` instead, where sign-off holds them equal to the committed file, and `make update-sizes` copies them over it. The search runs its ngspice decks side by side, as many as `SIRET_JOBS` (by default the number of cores), and keeps the runs of its grid and its drawn cells in `build/search/` so that a second search of the same design reruns only the decks and draws that changed.

`extract/capacitance.py` is our wiring capacitance extractor, written with klayout.db on the kit's Magic extraction rules (`python3 extract/capacitance.py GDS CELL NET ...` prints each net's couplings). `make NAME=gc2t_85c wiring` writes its tables of the drawn cell and array, held against Magic's extraction from `make caps`, to `build/reports/gc2t_85c_wiring.md`, which sign-off holds equal to `doc/reports/gc2t_85c_wiring.md`.

`make NAME=gc2t_85c predict` runs the equation core on the committed sizes (`tclsh siret/siret.tcl predict targets/gc2t_85c.target`). It predicts the couplings, disturb step, leakage and retention at each corner into `build/gc2t_85c/core.md` and `predicted.txt`, and sign-off holds that prediction against the retention bench. `make NAME=gc2t_85c layout` builds only the layouts into `build/gds/`, with a pitch that the generator derives from the sizes and the kit's rules. `klayout -zz -r layout/area.py -rd sizes=sizes/gc2t_85c.tcl -rd grid=FILE` gives that pitch and the 8x8 array's area for a list of MW and MR sizes without drawing them, and `make extremes` draws the four corners of the sizing grid for their DRC and LVS runs. While working on a bench, `signoff sim signoff/gc2t_85c.toml read --corner tt` runs one bench on the extracted cell and prints what it measures. After a change of sizes or of the schematic writer, `make update-views` copies the views just built over the committed ones in `cells/`, and sign-off holds the two equal. `make NAME=gc2t_85c benches` writes the xschem testbenches of every bench (`tclsh siret/siret.tcl benches targets/gc2t_85c.target sizes/gc2t_85c.tcl`), netlists them into the decks that sign-off runs and draws them as SVG, all in `build/`, and `make update-benches` copies them over `benches/` and `doc/pictures/`, which sign-off also holds equal.

## Datasheet

The datasheet of a cell is a CACE datasheet, `cace/NAME.yaml`, written by `siret/datasheet.tcl` from the target, the sizes and the specification's rows. Each of its parameters is a row that a bench measures (retention, write, read, disturb, leakage, their Monte Carlo rows and `mr_stress`), with the row's limit, corners, temperatures and samples, and it runs the CACE form of that bench's testbench in `benches/NAME/cace/` through CACE's ngspice tool. The bench writer draws each CACE form beside the signoff form from the same bench table, and checks that its netlist is the signoff deck's plus CACE's model, supply and netlist lines and its results file. Sign-off holds both the forms and `cace/NAME.yaml` equal to the ones just built.

    make NAME=gc2t_85c signoff       # first: the figures the datasheet is held to
    make NAME=gc2t_85c datasheet     # CACE over every row, then views/gc2t_85c_datasheet.md

`make datasheet` runs CACE on the netlist that `signoff extract` writes, the one sign-off simulates, and writes `views/NAME_datasheet.md` with CACE's figures beside sign-off's at every corner, temperature, supply and sample, and its plots in `views/NAME_datasheet/`. It fails when CACE fails or leaves a result out, and after writing the view when a figure differs from sign-off's by more than 2%. CACE took 109 s on 8 cores in the run `RUN_2026-12-23_12-22-25` that wrote the committed view, and the target runs outside CI. In CI, `make datasheet-check` runs CACE's write parameter and holds its write time at ss and -40 C to `signoff sim`'s within 2%.

![Write of 1 and then 0 at ss and -40 C: WWL, WBL and SN](views/gc2t_85c_datasheet/wave_write.png)

## Views of the array

The array is handed over as its layout, a LEF abstract, a behavioural Verilog model and the datasheet. The LEF and the Verilog are built by `make NAME=gc2t_85c views` into `build/views/`, copied over `views/` by `make update-views`, and held equal to the committed files by sign-off.

| View | File | Written by | Read by | Retention |
|---|---|---|---|---|
| Layout | `build/gds/NAME_array8.gds` | `layout/array.py` (`make layout`) | KLayout | |
| Abstract | `views/NAME_array8.lef` | `layout/lef.py` | OpenROAD, with the kit's technology LEF | |
| Behavioural model | `views/NAME_array8.v` | `siret/views.tcl` | Icarus Verilog, Yosys | `RETENTION_US`, by default the target's 10 us, the only figure guaranteed |
| Datasheet | `views/NAME_datasheet.md`, from CACE's run of `cace/NAME.yaml` | `siret/datasheet.tcl` (`make datasheet`) | a Markdown viewer | 68.97 us at ff and 85 C |

The worst retention of gc2t_85c over the five corners was 68.97 us, at ff and 85 C, in the sign-off run of `make NAME=gc2t_85c signoff` that the datasheet is compared with (values written 2026-12-23 12:15 UTC, verdict SIGNOFF OPEN on the two faults in `signoff/pending`). That run's 40 mismatch samples were at tt alone, so 68.97 us bounds no fast die with mismatch, and only the target's 10 us, the model's default, is guaranteed.

The array's lower-left corner is at the origin of its GDS. A LEF pin has the shapes of its net on the metal where the port is labelled, one PORT a piece that a straight wire on that metal can reach from the block's edge: WWL on the Metal1 contacts of the row's gate poly on the array's left and right edges, RWL on its Metal1 strap, WBL on Metal4, RBL on Metal5 and VDD on the nine Metal5 lines of the column edges. Every other shape of Metal1 to Metal5 is an obstruction. VDD is fed at the ends of its Metal5 lines on the array's top and bottom edges, because the lines are 0.2 um wide, too narrow for a TopVia1 from a grid above. Sign-off's `lef` check holds the abstract to the layout. `make test` reads it in OpenROAD with the kit's technology LEF, places it, holds its pins to the schematic's ports, and finds an access point on every signal pin (`tests/openroad_lef.sh`). OpenROAD warns that no routing track passes through the centre of the RWL, WBL and RBL pins, which lie at the cell pitch of 1.24 um by 2.52 um, no multiple of the track pitches. The case prints those 24 warnings as a listed miss, and `siret:views:lef` stays in `signoff/pending` on this item alone.

In the Verilog model WWL is active low, RWL active high, RBL high when the read cell holds 0, and VDD is a port under `USE_POWER_PINS`. A bit reads X once `RETENTION_US` has passed since its write ended, until it is written again. The parameter defaults to the target's retention, which is what the specification guarantees. Two rows read at once, an RWL at X, a row read while it is written and a write from a WBL at X give X, and so does a write during which VDD was down at any time while WWL was low, even where VDD returns in the same step as WWL rises. A column whose WBL changes, or is at X or Z, while a row is read reads X until that row's RWL falls, because a WBL step couples into the RBL of its own column, and the other columns keep their data. Writes and reads take no time in the model, and RBL reads 0 between reads, as the periphery's pre-discharge holds it. The model runs the pattern test's 16 cycles from the pattern deck itself (`tclsh siret/siret.tcl stimulus`), and `tests/views.test` holds its 64 written and 64 read bits equal to those of the extracted array in the same sign-off run, at every corner (`tests/fixtures/gc2t_85c_pattern_bits.txt`, the rows that the pattern bench printed in that run).

## Layout of the repository

| Folder | Contents |
|---|---|
| `targets/` | target files, one key and value a line |
| `sizes/` | device sizes and levels of each target, written by the sizing search and read by every view |
| `siret/` | the Tcl package: target reader, schematic writer and netlist check, the bench writer and its deck and CACE-form checks, the CACE datasheet writer and its comparison with sign-off, the behavioural Verilog writer, the equation core (coupling, leakage, retention, prediction), the sizing search in ten packages (see the sizing search in `doc/gc2t_85c.md`), the Fowler-Nordheim recomputation of Figure 7 and the count of the pattern test |
| `layout/` | KLayout generators of the bit cell and the array, the cells of the sizing search, the area of a grid of sizes, and the LEF writer |
| `extract/` | our klayout.db wiring capacitance extractor, its report and comparison with Magic, and the reader of Magic's extracted netlists |
| `cells/` | generated schematics, symbols and netlists, committed |
| `benches/` | xschem testbenches of each target (`benches/NAME/`) and the ngspice decks netlisted from them, which signoff runs on the extracted cell and array, and the CACE forms of the bit-cell testbenches (`benches/NAME/cace/`); generated, committed |
| `cace/` | the CACE datasheet of each target (generated, committed) and the ngspice start-up file of its runs |
| `views/` | the LEF and Verilog views of each array (generated, committed), and the datasheet view of each target with its plots, from a named `make datasheet` run |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tcltest and pytest suites, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design-review table, reports of named runs and the generated pictures of the testbenches (`doc/pictures/`) |
