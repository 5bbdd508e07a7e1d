# wellsizer

wellsizer is a Tcl tool that sizes the transistors, resistors and tank of an analog block from design equations and short ngspice runs on the kit's models, and writes the block's xschem schematic, symbol and models. It is proved on an impulse-radio UWB pulse generator on IHP SG13G2. This release holds the generator's oscillator core: a cross-coupled npn13G2 pair on the kit's centre-tapped inductor3, with its tank, load tap, quench resistor and base network, sized by wellsizer against its own pulse testbench, drawn by a KLayout script, extracted, and run through the sign-off command. The testbench drives the core's tail from an ideal stand-in for the spike path, which is not built yet, so its figures are the core's and not the generator's.

## Setting up and running

On a fresh machine of the project's kind (ngspice, xschem, KLayout, Magic, netgen and the IHP SG13G2 kit under `$PDK_ROOT`), two commands do everything:

    make        # sizes the core, prints each budget with its margin, writes the views, draws and extracts
                # the layout, and runs the core's pulse testbench at the typical corner
    make test   # the above, then `signoff run signoff/pulsegen.toml` and the tool's tests

`.ci/run` installs the Debian packages that the build uses and calls `make test`. `make bench` runs the core's pulse testbench alone at the typical corner, and `make redraw` remakes the views, the layout and the extraction from the committed sizes without sizing again (the quench fault's build uses it).

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command: DRC, LVS, extraction checks and the specification's rows |
| ngspice (with the kit's OSDI models) | characterisation, critical current and the tests' second simulations |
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
| `doc/` | the design description, the design review, and `plot_pulse.py` (numpy and matplotlib), which plots one `pulse.txt` of the pulse testbench with its envelope and spectrum (`pulsegen_core_pulse.png` is its plot of the sign-off command's typical run) |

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

## wellsizer commands

| command | does |
|---|---|
| `wellsizer size BLOCK` | for each cell of the block, characterises the devices, sizes the cell, finds the critical current at every corner, runs the pulse testbench on the sized core at every corner, prints each budget with its margin and writes `blocks/BLOCK/CELL.sizes` |
| `wellsizer views BLOCK` | reads and checks every cell's sizes, then writes each cell's schematic, symbol, testbenches and models, and netlists the schematics into `build/BLOCK/` (a testbench, named `*_tb_*`, as a whole deck with a title line, beside the models it includes) |
| `wellsizer measure pulse DIR` | reads the `pulse.txt` that the pulse testbench wrote in DIR and prints `fc_ghz`, `bw10_mhz`, `fwhm_ns` and `vpp_mv` as `name = value`; the sign-off command runs it as the testbench's post script |

A cell's recipe is `blocks/BLOCK/BLOCK.tcl` or `blocks/BLOCK/BLOCK_PART.tcl`, in a namespace named after the cell, with its design choices (`choices`) and the procedures `size`, `check` and `views`. The tool finds the recipes by that name alone, so a new cell needs no change to the tool.

| option | command | default |
|---|---|---|
| `-design FILE` | size | `blocks/BLOCK/design.tcl` |
| `-limits FILE` | size | `signoff/BLOCK.limits.toml` |
| `-out DIR` | size: where `CELL.sizes` go; views: where the views go | `blocks/BLOCK` |
| `-sizes DIR` | views: where `CELL.sizes` are read | `blocks/BLOCK` |
| `-build DIR` | views: where the netlists go | `build/BLOCK` |
| `-work DIR` | both: the parent of the run folders | `build/wellsizer/BLOCK` |

Each run works in a new folder of its own under `-work`, so two runs never share their decks. `size` reads the limits, the design file and every limits row it needs, and finds ngspice, xschem and the kit, before it simulates anything. A limit that cannot be read, a design choice that is missing or not a plain finite number, a missing tool or a missed budget stops the tool with a message that names it, and nothing is written. `views` checks every size (present, positive, drawable by the kit's PCells and consistent with the figures it was derived from) before it writes anything, and writes each file whole through a temporary file and a rename.
