# wellsizer

wellsizer is a Tcl tool that sizes the transistors, resistors and tank of an analog block from design equations and short ngspice runs on the kit's models, and writes the block's xschem schematic, symbol and models. It is proved on an impulse-radio UWB pulse generator on IHP SG13G2. This release holds the generator's oscillator core: a cross-coupled npn13G2 pair on the kit's centre-tapped inductor3, with its tank, load tap, quench resistor and base network, sized by wellsizer, drawn by a KLayout script, extracted, and run through the sign-off command.

## Setting up and running

On a fresh machine of the project's kind (ngspice, xschem, KLayout, Magic, netgen and the IHP SG13G2 kit under `$PDK_ROOT`), two commands do everything:

    make        # sizes the core, prints each budget with its margin, writes the views, draws and extracts the layout
    make test   # the above, then `signoff run signoff/pulsegen.toml` and the tool's tests

`.ci/run` installs the Debian packages that the build uses and calls `make test`.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off command: DRC, LVS, extraction checks and the specification's rows |
| ngspice (with the kit's OSDI models) | characterisation, critical current and the tests' second simulations |
| xschem | netlisting the generated schematics with the kit's xschemrc |
| KLayout | drawing the layout with the kit's PCells |
| Magic | the project's own extraction of the core |
| tclsh 8.6 and tcllib | wellsizer and its tests |

Only a run of `signoff run signoff/pulsegen.toml` whose last line is SIGNOFF PASS is signed off. Every item that is not met yet is listed in `signoff/pending` with its reason, and a run with open items ends with SIGNOFF OPEN.

## Files

| path | holds |
|---|---|
| `wellsizer/` | the tool (`wellsizer/wellsizer`), its Tcl packages in `lib/` and the tcltest tests in `tests/` |
| `blocks/pulsegen/` | design choices (`design.tcl`), the sizes, the generated schematic, symbol and inductor model, the layout and extraction scripts |
| `signoff/` | `pulsegen.toml`, the copy of the specification's limits, the pending list |
| `tests/cases/` | test inputs written for the project |
| `doc/` | the design description |

## wellsizer commands

| command | does |
|---|---|
| `wellsizer size pulsegen` | characterises the devices, sizes the core, finds the critical current at every corner, prints each budget and writes `blocks/pulsegen/pulsegen.sizes` |
| `wellsizer views pulsegen` | writes the core's schematic, symbol and inductor model from the sizes and netlists the schematic into `build/pulsegen/` |

A limit that cannot be read, a design choice that is missing or a budget that is missed stops the tool with a message that names it, and nothing is written.
