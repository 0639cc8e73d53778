# Omeris

Omeris sizes and lays out nanoampere bias circuits on IHP SG13G2 with the ACM inversion-level method. It is a Tcl 8.6 tool for the hv devices `sg13_hv_nmos` and `sg13_hv_pmos` at 3.3 V, and its first blocks are a self-biased current source (SBCS) and the charge pump of a PLL fed from it. The SBCS is the symmetric topology of the thesis *Design of an ultra-low-power self-biased current source, independent of supply voltage and temperature, for analog integrated circuits* (translated title, section 5.1), and we keep its device names.

So far the project holds the characterisation of both hv devices at the nine corners, the ACM engine that sizes the SBCS and writes its schematic with its start-up circuit, the PESA search that chose the committed sizing, the SBCS benches, the leaf cells, and the SBCS layout in both M3 variants tiled from them. The charge pump comes later, and `signoff/pending` lists every item that is still open.

## Characterisation

`bin/omeris char` sweeps `sg13_hv_nmos` and `sg13_hv_pmos` with ngspice at tt, ss and ff and at −20, 27 and 85 °C, and writes the slope factor n, the specific current per square Isq and the threshold VT0 of each device and temperature to `char_tt.tcl`, `char_ss.tcl` and `char_ff.tcl` in its `-out` folder. A least-squares fit of the ID–VGS curve to the UICM runs on the same sweeps as a second method. It also sweeps one-finger units over a grid of W from 0.3 to 10 um and L from the model's least to 10 um at tt and 27 °C, writes their n, Isq and VT0 to `char_geometry.tcl`, and runs the smallest and a middle unit of each device at ss_cold and ff_hot as well. The command prints a line as each of its 77 runs finishes, then both methods side by side, and lists as a miss every row where they differ by more than 10 %, and then the geometry factor of those units at ss_cold and ff_hot beside their factor at tt. `doc/characterisation.rst` describes the method and gives the values at tt and 27 °C, the grid, and the comparison at every corner. The engine does not read the grid yet.

| option | default | what it sets |
|---|---|---|
| `-workers N` | the cores that `nproc` reports | parallel ngspice runs, each of one thread in its own folder |
| `-kit NAME` | `ihp-sg13g2` | the kit under `PDK_ROOT` |
| `-ngspice COMMAND` | `ngspice` | the simulator |
| `-out FOLDER` | `build/char/tables` | where the tables go |
| `-rundir FOLDER` | `build/char` | worker folders with decks, sweeps and logs |

A missing ngspice or kit, a kit name that is not installed, a failed run or a garbled sweep stops the command with a message and exit status 1, and then no table is written. The tables in `tests/cases` are generated files and are committed. `make char` rewrites them with `-out tests/cases`, and `make char-check` writes them afresh into `build/char/tables` and fails on any difference.

Every command of `bin/omeris` follows the same rules.

- Each option is a word with one dash, followed by its value. `omeris help` lists the commands, and `omeris help CMD` or `omeris CMD -help` lists the options of one with their defaults.
- An unknown command or option, a missing value, a stray word or a value that should be a number and is not stops the command before any work, with one line on stderr and exit status 2.
- An `-out` or `-rundir` that cannot be written is refused before any simulation, with exit status 1, as is every failure of the work itself.
- Without `-out`, a command writes under `build/`. Only the make rules name the committed files.
- Results and progress go to stdout, and every written file is named there. Errors go to stderr.

## Sizing

`bin/omeris size -archive design/sbcs/archive.tcl -out design/sbcs/sizing.tcl` writes the committed sizing from the point of the search's archive that the choice rule picks (see the Search section), and records that command and the reason in the file. With design options instead of `-archive`, `bin/omeris size` sizes the symmetric SBCS from Iref, the inversion levels if2, ifP, ifX and if4, the PTAT voltage VS, a unit W per device group and a stacking scheme, with Isq from the characterisation table at tt and 27 °C. It writes the `-out` file, `build/size/sizing.tcl` unless given, with S, if, W, L and the series and parallel unit counts of M1 to M11, and prints them with the engine's predicted Iref, its estimate of Iref sigma/mean from the kit's mismatch constants, and the predicted Iref change when one unit of each stacked device is shorted. M3 is sized twice, as two or more fingers of equal width at one L for the variant `finger` and as two or more series units for `stack`, and reading a sizing that has less fails. `make size` rewrites the committed sizing from the archive.

`bin/omeris netlist` writes `build/netlist/sbcs_finger.spice` and `sbcs_stack.spice` from the sizing, each a subcircuit `sbcs` with ports VDD, VSS and IREF, every unit as its own instance, and the start-up circuit. Beside each it writes `sbcs_<variant>.starts`, the `.ic` of every node of an instance `xsbcs` with parameters that the `unique` bench moves between its forced starts, and `sbcs_<variant>.nodeset`, the on-state of every node of `xsbcs` for the benches' operating points. The guesses sit outside the subcircuit, so they hold for the extracted netlist as well, which has the same net names. They come from the ss table at five temperatures, and the file picks the block nearest the deck's temperature. `make netlist` runs it, and `make` builds the netlists before sign-off. `doc/sbcs_schematic.rst` describes the start-up circuit and the benches.

`bin/omeris thesis` re-solves the three design cases of the thesis at if2 = 3 and prints our if1, S1, S2, S3, if3, S4, SP and SX beside the thesis's Table 5.2, each with its difference. `doc/acm_engine.rst` gives the equations, the sized SBCS with its ngspice Iref beside the target, the check of VS9 in ngspice and the thesis cases as printed.

| command | writes | reads |
|---|---|---|
| `omeris size` | `build/size/sizing.tcl`, and `design/sbcs/sizing.tcl` in `make size` | `tests/cases/char_tt.tcl`, the kit's hv mismatch library, and with `-archive` the search's archive |
| `omeris netlist` | `build/netlist/sbcs_<variant>.spice`, `.starts` and `.nodeset` | `design/sbcs/sizing.tcl`, `tests/cases/char_ss.tcl` |
| `omeris layout` | `build/gds/sbcs_<variant>.gds` | `design/sbcs/sizing.tcl`, `layout/leaf/*.mag` |
| `omeris thesis` | nothing, it prints | the thesis's inputs in `lib/sbcs.tcl` |

## Search

`bin/omeris pareto -seed N -evaluations N -workers N` runs the PESA search over if2, VS, ifP, ifX, if4, a unit W per device group and the stacking scheme, with the area estimate, the temperature coefficient and the line sensitivity as objectives. ngspice scores every candidate with one deck that holds both M3 variants. A candidate that misses a feasibility bound, fails to converge or lands in the zero state is logged with its reason in the run folder and never archived. When ngspice itself fails (it exits on an error or a signal, prints nothing or prints a garbled figure), the search stops with exit status 1 and names the candidate and its log, and the archive is not written. The budget grows by 100 evaluations while the last 100 gained more than 1 % of hypervolume, up to `-most` (five times the budget unless given). `-search random` draws every candidate at random from the same stream instead. The command prints a line as each candidate's simulation ends, with the count done of its generation, and the evaluations done of the budget after each generation of ten.

`bin/omeris corners` reruns the committed sizing at all nine corners and writes a table of each figure and its margin to the search's bound to `build/corners/corners.md`, or to `design/sbcs/corners.md` in `make corners`. It is a margin table of the schematic without the start-up circuit, and only `signoff run` judges the rows. `doc/pareto_search.rst` describes the search, the design run and the choice of the point.

| command | writes | reads |
|---|---|---|
| `omeris pareto` | the archive in `build/pareto/<search>_seed<N>.tcl`, and every candidate in `build/pareto/<search>_seed<N>/evaluations.txt` | `tests/cases/char_tt.tcl`, the kit's hv mismatch and corner libraries |
| `omeris corners` | `build/corners/corners.md` | `design/sbcs/sizing.tcl`, the kit's corner library |

`make pareto` writes `design/sbcs/archive.tcl` and `make pareto-random` writes `design/sbcs/archive_random.tcl`, both with seed 1 and 400 evaluations, and `make front` and `make corners` follow from them. They take minutes, so `make` and CI do not run them, and their outputs are committed.

## Benches

The benches in `benches/` are ngspice decks that `signoff` runs at every corner. Each instantiates `sbcs` as `xsbcs`, meters the supply and feeds IREF into an hv nMOS diode of W 10 um and L 10 um, the input of the charge pump. Each prints its figures as `name = value`.

| bench | what it runs | figures |
|---|---|---|
| `op` | operating point | `iref_na`, `supply_na`, `power_nw` |
| `share` | operating point with the starter's units probed | `starter_na`, `starter_share_pct` |
| `line` | one DC sweep of VDD from 3.3 V down to 2.7 V, up to 3.6 V and down again | Iref at 2.7, 3.0, 3.3 and 3.6 V, `line_pct_per_v`, `sweep_difference_pct` |
| `temp` | operating points at −20, 5, 27, 55 and 85 °C | Iref at each temperature, `tc_pct_per_c` |
| `startup` | 3 ms from a 100 us ramp of VDD with every node at 0 V | `t90_ms`, `iref_end_na`, Iref at 20 times |
| `unique` | 2 ms at a steady supply from each forced start | the settled Iref of each start, `iref_spread_pct` |
| `dip` | VDD down to 1.0 V and to 0.5 V for 100 us | `dip_t90_ms` for each dip, the least Iref in each dip |
| `loop` | PG held and ramped from VDD − 1.6 V to VDD | `on_states`, `top_pull_na`, `least_pull_na`, `on_pg_v` |

Each bench has a deck per variant, `<bench>_<variant>.sp`, which reads `build/netlist/sbcs_<variant>.nodeset` and then one shared body, `<bench>.inc` (`starter.inc` for `share`). The decks of `startup` and `unique` read the variant's `.starts` file too. The includes `operating.inc`, `recovery.inc`, `spread.inc` and `share.inc` hold the operating point, the last crossing below 90 %, the spread of the starts and the starter's share, so that the tests run the same lines on made-up currents.

The `loop` bench writes its points to `loop_points.txt` in its run folder, and `signoff` then runs `benches/states.tcl` there, which counts the stable zeros of the drawn current and prints the figures. `doc/sbcs_schematic.rst` explains the count and why PG is ramped rather than swept.

The `share` bench probes four units of the starter by their schematic names. An extracted netlist numbers its devices afresh, so signoff runs this bench through `benches/probe.tcl`, which finds each probed unit in the netlist that signoff gives by its model, size, gate and the named nets at its ends, renames the probes and runs the deck. It fails when a unit has no counterpart or more than one.

## Layout

We draw our own leaf cells in Magic Tcl, rectangle by rectangle, and tile every array from them.

| leaf cell | what it holds |
|---|---|
| `hvn_unit`, `hvp_unit` | one hv transistor of a given W and L, with thick gate oxide, contact rows on source and drain and a gate contact head |
| `stack_strap` | the Metal1 strap from the drain of one unit to the source of the next in a series stack |
| `dummy_end` | a unit whose source, drain and gate are tied by a Metal1 plate to the rail of its ring |
| `guard_segment` | one side of a ring, hv ptap for nMOS arrays or hv ntap in NWell for pMOS arrays |

`layout/leaf.tcl` writes them to `layout/leaf/*.mag`, one file per size, named after the size (`hvn_unit_w1p000_l10p000` is 1 um by 10 um). The files are generated and committed, and a rebuild from the same sources gives the same files.

`layout/tile.tcl` places the leaf cells into the arrays defined in `design/arrays/arrays.tcl`, using the positions from `lib/floorplan.tcl`. It checks that the drawn outline equals the floorplan's and writes GDS into `build/gds/`. `design/arrays/schematic.tcl` writes the SPICE schematic of each array from the same definitions, apart from the layout.

| array | device | ports | footprint |
|---|---|---|---|
| `nmos_stack` | one nMOS of W 1 um and L 40 um, four 10 um units in series in two columns, four dummy ends, closed ptap ring | D, G, S, VSS | 5.36 um x 47.18 um |
| `pmos_pair` | two matched pMOS of W 2 um and L 10 um, each two 5 um units in series, interdigitated A B B A in one row between two dummy ends, closed ntap ring in NWell | DA, DB, G, VDD | 20.42 um x 10.72 um |

Four more arrays hold the same leaf cells at the ends of the hv model's range, so that DRC and LVS see the narrowest, shortest, widest and longest units.

| array | unit W | unit L | footprint |
|---|---|---|---|
| `nmos_stack_min` | 0.3 um | 0.45 um | 3.96 um x 8.98 um |
| `pmos_pair_min` | 0.3 um | 0.40 um | 10.22 um x 6.12 um |
| `nmos_stack_max` | 10 um | 10 um | 23.36 um x 47.18 um |
| `pmos_pair_max` | 10 um | 10 um | 68.42 um x 15.72 um |

Every port is a labelled pin on Metal1 in the top cell. The footprint includes the thick-oxide and NWell margins that Magic adds when it writes GDS, so it is the box that the sign-off area figure measures. The footprints above come from the floorplan arithmetic, and `signoff run` reported the same six areas to its printed precision in the `.ci/run` of commit `51b8621`.

### SBCS

`bin/omeris layout` (`make layout`) tiles the whole SBCS from the committed sizing into the top cell `sbcs`, once per M3 variant, and writes `build/gds/sbcs_finger.gds` and `build/gds/sbcs_stack.gds`. `sbcs::layout_plan` in `lib/sbcs_layout.tcl` arranges the devices into arrays, `lib/block.tcl` places their units and routes the block on Metal1 and Metal2, and `layout/sbcs.tcl` draws the plan in Magic. The search's area estimate is the footprint of the same plan.

The nMOS arrays of the core sit below a routing channel, the starter and the interdigitated pMOS mirrors above it. M1 and M2 are each folded into two columns between dummy columns, and M3/M4, M8/M9 and the starter's devices have arrays of their own. Every array is closed by a guard ring of its tap type, with a rung between its tiers. Every port drops on a Metal2 column of its own to a Metal1 trunk per net, and the pins VDD, VSS and IREF are the left ends of their trunks. `doc/sbcs_layout.rst` describes the floorplan and the routing, and shows both variants in pictures that `make pictures` draws from the built layouts with `doc/layout_picture.py`.

| variant | M3 | footprint |
|---|---|---|
| `finger` | two fingers of 4.85 um at 9.995 um | 231.12 um x 191.24 um |
| `stack` | two columns of two 6.5 um by 6.7 um units in series | 231.12 um x 195.72 um |

The footprints come from the plan, and `signoff run` measured the same areas, 44 198 um² and 45 235 um², in the `.ci/run` of commit `7d63421`.

## Tools

| tool | used for |
|---|---|
| Tcl 8.6 with tcltest | `bin/omeris`, the floorplan arithmetic, generators and tests |
| Python 3 with sympy | `tests/acm_sympy.py`, the symbolic check of gm/ID and the self-cascode solution of the thesis cases |
| Python 3 with matplotlib | `doc/pareto_front.py`, `doc/loop_plot.py` and `doc/isq_plot.py`, the plots of the search's fronts, of the loop bench and of Isq over unit sizes, run by hand with `make front`, `make loop-plot` and `make geometry-plot` |
| Python 3 | `doc/corner_table.py`, `doc/loop_table.py` and `doc/m3_table.py`, the generated tables of the documents, and `doc/run_compare.py` and `doc/run_times.py`, which compare the figures of two sign-off runs and time their benches |
| Magic 8.3 | drawing the leaf cells and tiling the arrays and the SBCS |
| KLayout's Python module | `doc/layout_picture.py`, the pictures of the layout, and its test |
| ngspice 45 | the characterisation sweeps, and the benches that `signoff` simulates |
| netgen, KLayout | called by `signoff` for LVS, DRC and extraction |
| `signoff` | sign-off of every configuration in `signoff/` |
| the IHP SG13G2 kit under `PDK_ROOT` | rules, device models and Magic technology |

`signoff run` prints one verdict on its last line. Only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, and `SIGNOFF FAIL` or `SIGNOFF ERROR` stops CI.

## Set-up on a fresh machine

On a machine with the tools above and `PDK_ROOT` set, two commands from the project's root do the work.

| command | what it does |
|---|---|
| `make` | builds the leaf cells, schematics, arrays, both SBCS layouts and netlists, and runs `signoff run signoff/sbcs.toml` for the variants `finger` and `stack` |
| `make test` | runs the tcltest tests, the sympy check among them, and ends on the line `N passed, N failed` |

`make leaf`, `make schematics`, `make arrays`, `make layout` and `make netlist` run the build steps one at a time, and `make pictures` redraws the committed layout pictures. Magic's output goes to `build/log/`.

The plots need matplotlib, and this machine has none. Neither its `python3` (3.11.7) nor `/usr/bin/python3` can import it, so `make front`, `make loop-plot` and `make geometry-plot` fail here until it is installed, for instance with `python3 -m pip install matplotlib` or in a virtual environment outside the project named by `PYTHON`. We drew `doc/sbcs_loop.png` and `doc/isq_geometry.png` with matplotlib 3.11.2 from PyPI in such an environment. Neither `make` nor `make test` uses it, and `.ci/run` does not install it.

The sympy check runs with the `python3` on the path, or with the interpreter named in `PYTHON`. Where that interpreter has no sympy, `.ci/run` installs the Debian package `python3-sympy` and sets `PYTHON=/usr/bin/python3`. The Debian package is sympy 1.13, while the interpreter on this machine has sympy 1.14, and we have run the check with 1.14 only.

## Sign-off

`signoff/sbcs.toml` includes the locked specification `signoff/sbcs.limits.toml` and names its runs `sbcs-finger` and `sbcs-stack`. It lists the six arrays as cells, the top cell `sbcs` with the layout from `omeris layout` and the schematic from `omeris netlist` of its variant, the eight benches and six own rows (`iref_target`, `starter_share`, `sweep_difference`, `dip_recovery`, `operating_points` and `pull_margin`). Extraction uses the default parasitics, capacitance only, since resistances would take CI past the hour (`doc/m3_study.rst`), and every row is judged on the extracted netlist at all nine corners.

In the `.ci/run` of commit `87900e4` both runs ended in `SIGNOFF OPEN`, since all that failed is on the pending list. DRC, LVS and extraction passed on `sbcs` and the six arrays, every binding and own row was met after extraction in both variants, `operating_points` and `pull_margin` among them at all 27 points, and six of the seven faults were caught in each variant. The least pull was 4.76 pA in `finger` and 2.32 pA in `stack`, both at ss_cold and 2.7 V, against the row's 1 pA. `doc/sbcs_layout.rst` gives the worst corner and margin of every row, beside the schematic's, and `doc/m3_study.rst` compares the two variants. The `bistable_sizing` fault is not caught, because the patched sizing settles on one state from every start. It stays in and runs, and the pending list holds it as an open item with that reason.

| fault | planted by | caught by |
|---|---|---|
| `poly_spacing_cut` | `tests/faults/poly_spacing_cut.patch`, a loose poly bar 0.10 um from the gate end cap of `hvn_unit` | `drc`, the kit's Gat.b poly spacing |
| `m1_aspect_x4` | `tests/faults/m1_aspect_x4.patch`, M1 four times as wide at the same length, with the layout and netlist rebuilt | `spec:iref` |
| `bistable_sizing` | `tests/faults/bistable_sizing.patch`, M1 and M2 at 10 um units and M8 and M9 at one unit of 1 um, with the layout and netlist rebuilt | not caught, one state from every start |
| `stack_unit_short_lvs` | `tests/faults/stack_unit_short.patch`, the tiler shorts one unit of the device with the largest predicted short, M7 in `finger` and M3 in `stack` | `lvs` |
| `stack_unit_short_iref` | the same patch | `spec:iref_target` |
| `starter_removed` | `tests/faults/starter_removed.patch`, MS9 left out of the start-up circuit, with the layout and netlist rebuilt | `spec:unique_state` |
| `starter_removed_startup` | the same patch | `spec:startup` |

With MS9 removed the loop bench still counts one state at every point, since MS7 draws PG down into KICK at the top of the sweep, so no entry names `operating_points`. The least pull falls to 0.03 pA there, and an entry `starter_removed_loop` against `pull_margin` caught the fault in scratch sign-offs of both variants. It reruns the loop bench at all 27 points of each variant, which would take the two-core `.ci/run` past its hour, so `signoff/pending` holds it as `omeris:fault:starter_removed_loop` until the benches are faster (`doc/sbcs_schematic.rst`, Second states and Run time).

## Tests

The tests in `tests/` cover the parts below.

- The floorplan arithmetic and the tiler: unit counts from W, L and the stacking scheme, unit and array footprints against hand calculations, the footprint of one element of the block against a hand calculation and the height that a second tier adds, the limits of the hv model's range (W from 0.3 um to 10 um, L from 0.45 um for nMOS or 0.40 um for pMOS to 10 um), refusal of garbled arguments, of an M1 or M2 that does not split into two equal columns, of a finger M3 of one finger and of a stack M3 of one unit, the Metal2 columns kept a track apart in both orders and refused where two ports have room for one, the search's area estimate equal to the plan's footprint, `omeris layout`'s refusals, the layout picture and its refusals, and the M3 study's table against a hand ratio and its refusals.
- The characterisation: the UICM expressions, the extraction and the fit on sweeps made from the ACM expressions with known n and Isq, a case just past and just inside each n sanity bound, hand calculations of Isq from IS, W and L and of the swing from n, missing, garbled and truncated sweep files and tables, and the command's refusals (the kit `nokit`, a missing ngspice, a failing run).
- The ACM engine: a case just past each range limit, inputs at or below zero, a garbled table or mismatch library, a hand calculation of S1 and S2 for the 75 mV thesis case, the forward solution against the sizing and against equation 5.4, garbled and inconsistent sizing files, an M3 of one finger or one unit, the netlist's units, the nodeset file (every inner node named, the divider at its weak-inversion spacing, and Newton without gmin stepping at tt, ss_cold and ff_hot), the sympy derivation of gm/ID, if1 and if3 of the thesis cases against sympy's solution of the self-cascode relation, the fault's choice of the device with the larger predicted short from two given in both orders, a sizing without or with a garbled `shorts_pct`, and six ngspice checks: VS9 of M3 and M4 at if4 = 0.005 and 0.1, equation 5.17 at if4 = 0.1, the whole SBCS from its on-state, the current per square of the M2 unit, the Iref change of a shorted unit against the engine's prediction, and the same for the unit that the layout fault shorts in each variant.
- The loop bench's count: one stable zero, a stable and an unstable zero, three zeros, a curve that touches zero, a top pull of exactly zero and just above and below it, the same points rising and falling, two dips of unequal depth in both orders, the top pull between two points, and the script's refusal of a missing file, a garbled, `nan`, `inf` or short line, a missing point, a sweep that ends early, a moving supply and too few points. At tt the stable zero against PG in the `op` bench's operating point, and the ramp against a DC sweep of the same deck. The least pull bounded from above only, at most 5 % over a DC sweep at tt and 2.7 V and over the same deck ramped four times slower at ss_cold and 2.7 V.
- The benches: the probe script on a renumbered netlist with split nets, and its refusal of a unit with no counterpart or two, the last crossing below 90 % on PWL currents (a monotone rise, a drop that recovers at 1.2 ms, a drop that never recovers and an end just below and just above the level), the spread of unequal starts in both orders, the starter's share just past its row's limit, missing inputs, `power_nw` against the drain currents of every pMOS at VDD, `line_pct_per_v` from the printed currents, and the start-up at the bench's tolerances against reltol 1e-4 and abstol 1e-15.
- The search: the random stream and the decoding of the genome, dominance with unequal pairs in both orders, equal points and points equal in one objective, the archive's limit of 100 with no dominated member, grid selection and truncation with two points in one box and one alone fed in both orders, hypervolume against hand calculations, the budget rule just above and below its 1 % gain and at its cap, a candidate just past and just inside each feasibility bound and the area and mismatch screens, the worst variant and corner picked in both orders, garbled, missing and repeated ngspice figures, the area estimate equal to the plan's footprint, the choice rule with a point just inside and just outside its Iref window and with an area held as a whole number, the margins of the corner table on both sides of each bound, a DC sweep that the deck checks for every point it asked for, the deck's tt and ss_cold Iref against plain decks of each corner, a search that stops with exit status 1 and leaves its archive as it was when ngspice prints nothing, is killed or prints garbage, a failed analysis that only makes its candidate infeasible, a Tcl error that is not taken for an infeasible candidate, and the same archive from 1 and 4 workers over 24 evaluations.
- The command line: help in its three forms, the usage with exit status 2 for a bare or unknown command, an unknown option, a missing value or a value that is not a number, an `-out` that cannot be written refused before ngspice runs, the committed sizing and archives left alone without `-out`, and the progress lines of `char` and `pareto`, each simulated candidate among them.
- The scripts that compare two sign-off runs and time their benches (`doc/run_compare.py`, `doc/run_times.py`): a settled current, a `t90_ms` and a least pull each just past and just inside its limit, a `t90_ms` that leaves zero, the larger of two unequal changes named in both orders, the slower of two runs named in both orders, and a missing figure, a garbled value, a missing folder or point, a run without a log and a log that ends before it starts, each of which fails.
- The harness itself, on small test files of its own: a listed miss that fails its assertion, raises an error or passes, a misses row that names no test, an unlisted failure, a skipped test and a test name used in two files.

A test that is known to fail and is kept as a miss goes in `tests/misses` with its reason. When its result differs from the expected one, it is printed as a listed miss and does not fail the run. When it raises an error or passes, it fails the run, and a passing test has its row dropped from the file. Four are listed now. In `char-agreement-2` the two characterisation methods differ on Isq by more than 10 % in five of the eighteen rows. In `sbcs-width-1` and `sbcs-vs9-1` narrow units carry less current per square than the 10 um device that the engine's Isq comes from. In `pareto-choose-4` the choice rule divides an area that the archive holds as a whole number in integers, so that area counts as zero. The committed point 1130 was chosen that way, and the rule in floating point would pick point 1201. The archive's areas come from an area estimate that the layout plan has since replaced, so we mend the rule when the search repair rewrites the archive and the sizing, and `signoff/pending` holds it as `omeris:pareto:choice_rule`.

## CI

`.ci/run` installs the Debian packages it uses (git, make, patch, Tcl, and tcllib where `package require cmdline` fails), checks that magic, netgen, klayout, ngspice and signoff are on the path and that the kit is under `PDK_ROOT`, and builds everything from source. It then starts both sign-off runs, runs `make test` and `make char-check` beside them, prints the sign-off output once the runs end, and prints `signoff/pending`. It fails when any step fails, and runs the second sign-off variant even when the first has failed. The sign-off runs go through `make signoff SIGNOFF_NEEDS= SIGNOFF_FLAGS="-j N"`, with N half the cores and at least one, so that make does not rebuild the layouts and netlists while the tests read them and each run keeps to its share of the cores.

The build runs `make size` as well, and the build rewrites committed files (the leaf cells, the array schematics and the sizing). After the build, and again after the tests and `make char-check`, `.ci/run` fails when `git status --porcelain` shows any change, and names every file that changed.

We timed `.ci/run` on two cores with `taskset -c 0,1`, on clean clones with an empty HOME, of commit `ceae3e5` and of `87900e4`. The later commit added the own row `pull_margin` and its two checks, and the bench changes of `doc/sbcs_schematic.rst` (Run time). Both runs exited with status 0, and in both every sign-off run ended in `SIGNOFF OPEN` with every open item on `signoff/pending`. The tests and `make char-check` ran beside the sign-off runs, so their times overlap the sign-off's. Other runs of ours used the machine's other cores during both.

| stage | `ceae3e5` | `87900e4` |
|---|---|---|
| packages and tool checks | 1 s | 0 s |
| build of leaf cells, schematics, arrays, both SBCS layouts, netlists and the sizing | 3 s | 3 s |
| `make test`, beside the sign-off runs | 373 s | 503 s |
| `make char-check`, beside the sign-off runs | 15 s | 18 s |
| `signoff run`, `finger` and `stack` side by side, from their start | 3532 s | 3289 s |
| whole run | 3536 s | 3292 s |

Each variant ran on one core, with `signoff run -j 1`, one ngspice run at a time. Its report gives the time of each check.

| check | `finger`, `ceae3e5` | `finger`, `87900e4` | `stack`, `ceae3e5` | `stack`, `87900e4` |
|---|---|---|---|---|
| DRC | 46 s | 36 s | 36 s | 31 s |
| LVS | 32 s | 26 s | 37 s | 32 s |
| extraction | 32 s | 26 s | 37 s | 32 s |
| spec | 1754 s | 1685 s | 1836 s | 1680 s |
| faults | 1682 s | 1525 s | 1695 s | 1607 s |

The tests took 130 s longer, nearly all of it in the two new checks of the least pull, and the bench changes took more than that off the sign-off. The fault entry `starter_removed_loop` would add a run of the loop bench at every point of each variant, 514 s and 524 s in the run of `87900e4`, which would take CI to about 3800 s. It therefore waits on `signoff/pending`, and `doc/sbcs_schematic.rst` (Run time) gives the time of every bench before and after, what we kept and what we tried.

Earlier, three changes made room for the two faults that remove MS9.

- The `unique` and `startup` benches run at abstol 3e-15 A, where a start that stays in the zero state took minutes at 1e-15 A (`doc/sbcs_schematic.rst`, Simulator settings). In a scratch sign-off of `77a1ef8` the fault run against `unique_state` took 587 s for 27 points in `finger`, on one core.
- The sign-off runs start before the tests and run beside them, since the tests keep one core busy for most of their time.
- Each variant's run gets half the cores through `signoff run -j`. Eight `unique` runs of the `.ci/run` of `77a1ef8` took 110 s four at a time on two cores and 94 s two at a time. That run, with both faults in and each variant using both cores, took 3622 s, just over the hour.

We tried other settings on the extracted decks of that run and kept none of them. The `unique` bench at trtol 30 was 7 % faster but its start with PG high aborted at ss_cold and 2.7 V in `finger`. At reltol 2e-4, on the decks of `b78de52` with the abstol of `77a1ef8`, the same start aborted in `stack`. The `startup` bench at trtol 20 took a quarter less time on the clean layouts but moved `t90_ms` by up to 2.6 %. The `loop` bench with points every 4 mV took as long as with points every 2 mV, since its trtol of 1 sets the step.

Earlier runs, on two cores with `taskset -c 0,1` unless said otherwise:

- The `loop` bench and its row took the run of commit `14da007` to 3880 s. In `9f4ad01` the loop bench solves its operating point near the on-state and the `unique` bench runs at trtol 20, which brought the run to 3010 s.
- The benches, the sign-off configuration and the netlists of commit `0c4161a` took 2363 s alone on two cores, with 2150 s in sign-off, and two runs of `ae6da34` and `02ba42a`, side by side on cores 2 and 3 and cores 0 and 1, took 3044 s and 2979 s. We have not found why sign-off took 28 % longer there with the same decks. On a machine without python3-sympy the package stage installs it, which took 10 s in an earlier run of commit `0f7c826`.

The time goes into transients, since the operating points need no gmin stepping now that every bench reads a nodeset of every node (see the Sizing section). The whole run of commit `7d63421` took 76 minutes, with the variants one after the other. Two changes brought it within the hour.

- The two variants run side by side, where two cores used to give one make job.
- The `dip` bench holds its step to 1 us only while the supply falls and rises, by breakpoints of an idle source, where it used to hold it over the whole run. On the decks of the run of `0f7c826`, run two at a time on two cores, its nine corners took 76 s of CPU time in `finger` and 79 s in `stack` against 207 s and 206 s with the step held throughout. The worst recovery moved by 0.4 % in either variant.

The print step of the `unique` bench grew from 10 to 40 us in `0f7c826`, a change that we have not timed alone. The `bistable_sizing` fault is not caught, so it reruns the `unique` bench at all 27 points, which took 734 s of the 1481 s of faults in `finger` in the run of `f7c2602`.

We keep reltol at 1e-4 in every bench. In `signoff sim signoff/sbcs.toml unique --corner ss_cold --at vdd=2.7` on a scratch copy of commit `2577a84` with reltol 1e-3 in the `unique` bench, the extracted layout's start with PG high aborted with "Timestep too small" in both variants, at 0.48 ms in `finger` and 0.51 ms in `stack`, and the start with PG low in `stack` aborted at 49 us. Each aborted start gave 0 nA.
