# wellsizer

wellsizer is a Tcl tool that sizes the transistors, resistors and tank of an analog block from design equations and short ngspice runs on the kit's models, and writes the block's xschem schematic, symbol and models. It is proved on an impulse-radio UWB pulse generator on IHP SG13G2. This release holds two cells of the generator and its top cell. The oscillator core is a cross-coupled npn13G2 pair on the kit's centre-tapped inductor3, with its tank, load tap, quench resistor and base network, sized by wellsizer against its own pulse testbench, drawn by a KLayout script, extracted, and run through the sign-off command. Its testbench drives the core's tail from an ideal stand-in for the spike path, so its figures are the core's and not the generator's. The spike path turns each rising CLK edge into the tail current the core was sized for: a Schmitt trigger, a driver on a PTAT rail, a speed-up capacitor into an npn13G2 mirror, a delta-VBE reference and a reset to a replica diode. It is sized at transistor level against its own spike testbench and signed off on its schematic, since its layout is not drawn yet. The top cell `pulsegen` joins the two at TAIL, and its pulse testbench drives it from CLK and measures the specification's pulse rows and the draw from VREG on its schematic. Phase control is not built yet, so the top cell brings out BIASP and BIASN and the testbench drives them from bench sources.

## Setting up and running

On a fresh machine of the project's kind (ngspice, xschem, KLayout, Magic, netgen and the IHP SG13G2 kit under `$PDK_ROOT`), two commands do everything:

    make        # sizes the core and the spike path, prints each budget with its margin, writes the views,
                # draws and extracts the core's layout, and runs the core's and the spike path's testbenches
                # and the generator's pulse testbench at the typical corner
    make test   # sizes and draws again under build/, runs `signoff run signoff/pulsegen.toml`, then the tool's tests

`make` writes the sizes files and the generated views (schematics, symbols, testbenches, the inductor model and the spike path's drawn template) into `blocks/pulsegen/`, where they are committed, so a designer updates the committed files with it. Everything else it makes goes under `build/`: the netlists in `build/pulsegen/`, the layout in `build/layout/`, the extracted netlist in `build/pex/`, the run folders in `build/wellsizer/` and the testbench runs in `build/bench/`.

`make test` leaves the checkout as it was. It sizes and writes the views into `build/fresh/` (run folders in `build/fresh/runs/`), draws and extracts from those sizes, and then runs `signoff run signoff/pulsegen.toml`, whose `[[rebuilt]]` entries compare every committed generated file with the one just written into `build/fresh/`. A committed view that no longer follows from the design and the recipes therefore fails the sign-off run. The sign-off command reads a file named `.lib` as Liberty, so its comparison of the inductor model stays open in `signoff/pending` and test `pulsegen-1.2` compares that file instead. The tool's tests then read that same fresh sizing and its run folders rather than sizing again, and write their own files under `build/tests/`. `make signoff` is the first half of this, and `make unit` the tests alone, on what `make signoff` left in `build/fresh/`.

`.ci/run` installs the Debian packages that the build uses, calls `make test`, prints how long it took, and fails when the checkout was changed. `make bench` runs the core's pulse testbench, the spike testbench and the generator's pulse testbench at the typical corner on the views of the committed sizes, without sizing (the views go to `build/views/`). `make redraw` remakes the views, the layout and the extraction from the committed sizes without sizing again (the core's quench fault builds with it), and `make views SIZING=` the views alone (the generator's quench fault builds with it).

Every committed generated file must come out byte for byte the same in any folder and on any run, because `[[rebuilt]]` compares them exactly. xschem writes the absolute path of each schematic into its netlists, so netlists are never committed.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command: DRC, LVS, extraction checks and the specification's rows |
| ngspice (with the kit's OSDI models) | characterisation, critical current, the spike runs and the tests' second simulations |
| xschem | netlisting the generated schematics with the kit's xschemrc |
| KLayout | drawing the layout with the kit's PCells |
| Magic | the project's own extraction of the core |
| tclsh 8.6 and tcllib | wellsizer and its tests (tcllib's json reads the kit's PCell limits, and math::fourier gives the pulse's spectrum and envelope) |
| patch | applying the deliberate test bugs of `tests/mutants/` to a copy |

Only a run of `signoff run signoff/pulsegen.toml` whose last line is SIGNOFF PASS is signed off. Every item that is not met yet is listed in `signoff/pending` with its reason, and a run with open items ends with SIGNOFF OPEN.

## Files

| path | holds |
|---|---|
| `wellsizer/` | the tool (`wellsizer/wellsizer`), the Tcl packages every block uses in `lib/` and the tcltest tests in `tests/` |
| `blocks/pulsegen/` | the block's design choices (`design.tcl`) and one set of files for each cell, named after it |
| `signoff/` | `pulsegen.toml`, the copy of the specification's limits, the pending list |
| `tests/cases/` | test inputs written for the project |
| `tests/mutants/` | deliberate test bugs, each applied to a copy of the tool by `wellsizer/tests/mutants.test` |
| `tests/faults/` | deliberate test bugs planted by the sign-off command's `[[fault]]` entries |
| `doc/` | the design descriptions of the core (`design.rst`), the spike path (`spike_path.rst`) and the top cell with its pulse testbench (`generator.rst`), the design review, `plot_pulse.py` (numpy and matplotlib), which plots one `pulse.txt` of the pulse testbench with its envelope and spectrum (`pulsegen_core_pulse.png` is its plot of the sign-off command's typical run), and `plot_spike.py`, which plots `spike.txt` files of the spike testbench against the spike the core was sized for (`spike_path.png`) |

The files of the oscillator core, `pulsegen_core`:

| file | holds | written by |
|---|---|---|
| `pulsegen_core.tcl` | the sizing recipe: design equations, characterisation, critical-current search, budgets and the size checks of the views | |
| `pulsegen_core_template.sch` | the drawn schematic, with each size as a placeholder `@{key}` | |
| `pulsegen_core.sizes` | the sizes and the figures they were derived from | `wellsizer size pulsegen` |
| `pulsegen_core.sch`, `pulsegen_core.sym` | schematic and symbol | `wellsizer views pulsegen` |
| `pulsegen_core_tb_pulse_template.sch` | the drawn pulse testbench, with its settings as placeholders | |
| `pulsegen_core_tb_pulse.sch` | the pulse testbench (`core_pulse` in `signoff/pulsegen.toml`), netlisted to `build/pulsegen/pulsegen_core_tb_pulse.spice` | `wellsizer views pulsegen` |
| `pulsegen_core_inductor3.lib` | the lumped model of the kit's inductor3 at the drawn geometry | `wellsizer views pulsegen` |
| `pulsegen_core_layout.py` | the KLayout script that draws the core from the sizes | |
| `pulsegen_core_pex.tcl` | builds the core's extracted netlist: Magic without the inductor, the spiral's own run, the inductor inserted, every device compared with the sizes | |
| `pulsegen_core_magic.tcl` | the Magic procedures that `pulsegen_core_pex.tcl` runs | |
| `pulsegen_core_spiral.py` | copies the inductor's metal alone for the spiral's run | |

The files of the spike path, `pulsegen_spike`:

| file | holds | written by |
|---|---|---|
| `pulsegen_spike.tcl` | the sizing recipe: design equations, the tail's headroom, the driver sized at slow and cold, the calibration at typical, the spike runs over corners, clocks and samples, budgets and the size checks | |
| `pulsegen_spike_draw.py` | the script that draws the schematic template and checks its wiring (every wire group labelled once, no wire crossing another net's) | |
| `pulsegen_spike_template.sch` | the drawn schematic, with each size as a placeholder `@{key}` and each bipolar array as one vectored instance | `pulsegen_spike_draw.py` |
| `pulsegen_spike.sizes` | the sizes and the figures they were derived from | `wellsizer size pulsegen` |
| `pulsegen_spike.sch`, `pulsegen_spike.sym` | schematic and symbol | `wellsizer views pulsegen` |
| `pulsegen_spike_tb_spike_template.sch` | the drawn spike testbench | |
| `pulsegen_spike_tb_spike.sch` | the spike testbench (`spike` in `signoff/pulsegen.toml`), netlisted to `build/pulsegen/pulsegen_spike_tb_spike.spice` | `wellsizer views pulsegen` |

The files of the top cell, `pulsegen`:

| file | holds | written by |
|---|---|---|
| `pulsegen.tcl` | the recipe: the testbench's settings taken from the two cells' sizes, which must agree, and the size checks | |
| `pulsegen_template.sch` | the drawn top cell: the spike path and the core side by side, TAIL as a wire | |
| `pulsegen.sizes` | the settings its testbench takes from the two cells | `wellsizer size pulsegen` |
| `pulsegen.sch`, `pulsegen.sym` | schematic and symbol | `wellsizer views pulsegen` |
| `pulsegen_tb_pulse_template.sch` | the drawn pulse testbench, with its settings as placeholders | |
| `pulsegen_tb_pulse.sch` | the generator's pulse testbench (`pulse` in `signoff/pulsegen.toml`), netlisted to `build/pulsegen/pulsegen_tb_pulse.spice` | `wellsizer views pulsegen` |

## wellsizer commands

| command | does |
|---|---|
| `wellsizer size BLOCK` | for each cell of the block in name order, characterises the devices, sizes the cell, runs its testbench at every corner (the core's pulse testbench; the spike testbench at four clocks and over 20 mismatch samples), prints each budget with its margin and writes `blocks/BLOCK/CELL.sizes`; a cell may read the sizes of the cells before it. The top cell, named after the block, comes last and takes its testbench's settings from the others |
| `wellsizer views BLOCK` | reads and checks every cell's sizes, then writes each cell's schematic, symbol, testbenches and models, and netlists the schematics into `build/BLOCK/` (a testbench, named `*_tb_*`, as a whole deck with a title line, beside the models it includes) |
| `wellsizer measure pulse DIR` | reads the `pulse.txt` that a pulse testbench (the core's or the generator's) wrote in DIR, with the differential output `vd` and the current `ivreg` that VREG delivers, and prints `fc_ghz`, `bw10_mhz`, `fwhm_ns`, `vpp_mv`, `fwhm_end_ns` (the envelope's trailing half-level crossing, counted from the window's first sample) and `vreg_ma` (the mean of `ivreg` over the window, one clock period) as `name = value`; the sign-off command runs it as the testbench's post script |
| `wellsizer measure spike DIR` | reads the `spike.txt` and `temperature.txt` that the spike testbench wrote in DIR, fits I0 / (1 + t/t0) from the peak to a tenth of it, and prints `i0_ma`, `t0_ps`, `ctail_pf` (I0 t0 / VT), `fit_error`, `charge_pc` and `rest_ua`; a fit error above 0.1 is refused as a poor fit |

A cell's recipe is `blocks/BLOCK/BLOCK_PART.tcl`, or `blocks/BLOCK/BLOCK.tcl` for the top cell, in a namespace named after the cell, with its design choices (`choices`) and the procedures `size`, `check` and `views`. The tool finds the recipes by that name alone, so a new cell needs no change to the tool.

| option | command | default |
|---|---|---|
| `-design FILE` | size | `blocks/BLOCK/design.tcl` |
| `-limits FILE` | size | `signoff/BLOCK.limits.toml` |
| `-out DIR` | size: where `CELL.sizes` go; views: where the views go | `blocks/BLOCK` |
| `-sizes DIR` | views: where `CELL.sizes` are read | `blocks/BLOCK` |
| `-build DIR` | views: where the netlists go | `build/BLOCK` |
| `-work DIR` | both: the parent of the run folders | `build/wellsizer/BLOCK` |
| `-cells LIST` | size: the cells to size; a cell left out keeps its sizes in `-out`, and later cells read them there | every cell of the block |

Each run works in a new folder of its own under `-work`, so two runs never share their decks. Before it reads anything else, each command checks its options: every folder it writes into (`-out`, `-build`, `-work`) must be a writable folder or a path that can be made in one, and `-cells` must name at least one cell of the block. A bad option stops the tool with one line that names the option and the folder, before anything is simulated or written. `size` reads the limits, the design file and every limits row it needs, and finds ngspice, xschem and the kit, before it simulates anything. A limit that cannot be read, a design choice that is missing or not a plain finite number, a missing tool or a missed budget stops the tool with a message that names it, and nothing is written. `views` checks every size (present, positive, drawable by the kit's PCells and consistent with the figures it was derived from) before it writes anything, and writes each file whole through a temporary file and a rename.
