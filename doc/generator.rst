Pulse generator: the top cell
=============================

The top cell ``pulsegen`` joins the two cells of the generator that are built: the spike path (``doc/spike_path.rst``) and the oscillator core (``doc/design.rst``). The spike path turns each rising CLK edge into a current spike that it sinks from TAIL, and TAIL is the emitters of the core's pair, so the core rings once for each clock period. The top cell is where the specification's pulse rows are measured, driven from CLK as the generator will be, and no longer from a stand-in for the spike.

Two parts of the generator are still missing, and the figures below say what stands in for them. Phase control is not built, so the top cell brings out BIASP and BIASN as ports and its pulse testbench drives them from bench sources, as the core's testbench does. The top cell has no layout yet, so its rows are held on its schematic, with the core's schematic inside it and not the core's extracted netlist. Both keep the specification's pulse rows open in ``signoff/pending``.

Unless the text names another run, the figures below come from ``signoff run signoff/pulsegen.toml --only spec`` on the tree of commit 65e2369, called the signoff run below, and the quench fault's figures from ``signoff run signoff/pulsegen.toml --only faults`` on the same tree, called the fault run. Every run is fixed, so ``make test`` gives the same figures.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - VREG
     - supply
     - 1.5 V from the LDO, 1.455 V to 1.545 V in its band
   * - VSS
     - ground
     - substrate and ground
   * - CLK
     - input
     - pulse clock, 200 MHz, a sine or a square wave from 0 to VREG
   * - BIASP, BIASN
     - input
     - the pair's base bias, VREG plus and minus half the phase offset; ports until phase control exists
   * - OUTP, OUTN
     - output
     - differential pulse into 100 ohm (50 ohm to ground on each side)

Schematic
---------

``pulsegen_template.sch`` is a drawn template, written as a file and not generated: the spike path ``XSPIKE`` on the left and the core ``XCORE`` on the right, their symbols side by side, TAIL as one labelled wire from the spike path's output to the core's TAIL, the supplies by label, and the ports at the edges. It holds no size of its own. ``wellsizer views pulsegen`` fills it in as ``pulsegen.sch`` with the symbol ``pulsegen.sym``. The spike path's TAIL is now an output port, so its symbol puts TAIL on the right, facing the core.

``wellsizer size pulsegen`` sizes the top cell last, after the two cells it joins. Its recipe (``pulsegen.tcl``) sizes nothing: it takes the settings that its testbench needs from the two cells' sizes and writes them to ``pulsegen.sizes``. The settings that both cells hold (the supply, the clock frequency, the spike's reference temperature and the phase offset) must agree, and a disagreement stops the tool (tests ``generator-3.1`` to ``generator-3.5``).

Test ``generator-1.1`` reads the top cell's netlist that ``make signoff`` writes and checks its joins: every port of each cell reaches a top port or another pin, TAIL joins the spike path's TAIL and the core's TAIL and nothing else, TAIL is the emitter of exactly the pair's two npn13G2 inside the core, and the collector of each of the 32 tail units inside the spike path. Tests ``generator-1.2`` to ``generator-1.8`` break one join each in a copy of that netlist and see it found.

Pulse testbench
---------------

``pulsegen_tb_pulse.sch`` is the specification's bench ``pulse``, in the shape of the core's and the spike path's testbenches, and its netlist is a plain ngspice deck with a title line.

- VSUP holds VREG at 1.5 V, at the low end of the LDO's band (1.455 V) when the corner's input supply is under 3.0 V and at the high end (1.545 V) when it is over 3.45 V, as the spike testbench does.
- BCLK drives CLK with a 200 MHz sine from 0 to VREG when the parameter duty is 0, and with a square clock of that duty otherwise (50 ps edges). Both rise through VREG / 2 a quarter period after each period starts.
- BBP and BBN are the stand-in for phase control. They hold BIASP and BIASN at VREG plus and minus half the phase offset, which follows absolute temperature (100 mV at 27 C).
- RLP and RLN load each output with 50 ohm to ground.

The deck runs 16.05 ns and writes the third period, from 11.05 ns to 16.05 ns, at 1 ps into ``pulse.txt``: the differential output ``vd`` and the current ``ivreg`` that VREG delivers. The window opens 200 ps before the third rising clock edge crosses VREG / 2. ``wellsizer measure pulse`` reads it and prints the four pulse figures of the core's testbench and ``vreg_ma``, the mean of ``ivreg`` over the window by the trapezoidal rule. The window is one clock period long, so ``vreg_ma`` is the mean draw from VREG over the third clock period. The core's testbench writes ``ivreg`` too, so its ``vreg_ma`` is the core's own draw with the stand-in spike.

The deck takes at most 10 ps steps with ``reltol`` at 1e-4, where the core's testbench takes 1 ps steps, since with the spike path's transistors a run with 1 ps steps took 88 s. Trial runs of the joined cells at typical (not committed) gave, against 1 ps steps, 0.06 % less fc, 0.7 % more FWHM and 0.45 % less vpp at 16 s a run. The draw from VREG agreed within 0.03 %.

``vreg_ma`` is read twice in the tests. ``generator-2.1`` runs the testbench at typical with ngspice's own ``meas tran ... avg i(vsup)`` over the same window added, and holds the two within 0.5 % of each other, with the current that VREG delivers reading positive (2.645 mA in the signoff run). ``generator-2.2`` runs the same deck with the top cell replaced by 1.2 kohm from VREG and a Gaussian 6 GHz tone on OUTP, and reads 1.25 mA within 0.1 % and fc 6 GHz within 0.2 %. A record without the ``ivreg`` column, with a line short of it, or with a value that is not a number is refused with the file and line named (``pulse-6.8`` to ``pulse-6.13``).

Figures
-------

The specification's four pulse rows and the project's ``draw_from_vreg`` with the sine clock, on the top cell's schematic, in the signoff run:

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - Corner
     - fc
     - bw10
     - FWHM
     - vpp
     - draw from VREG
   * - typical
     - 5.944 GHz
     - 3942 MHz
     - 0.2006 ns
     - 427.1 mV
     - 2.645 mA
   * - slow_hot_low
     - 5.639 GHz
     - 3528 MHz
     - 0.2278 ns
     - 421.2 mV
     - 2.867 mA
   * - fast_cold_high
     - 6.292 GHz
     - 4426 MHz
     - 0.1760 ns
     - 388.4 mV
     - 2.333 mA
   * - slow_cold (ss, wcs, -40 C, VIN 2.7 V)
     - 5.538 GHz
     - 3574 MHz
     - 0.2852 ns
     - 239.0 mV
     - 2.022 mA
   * - fast_hot (ff, bcs, 85 C, VIN 3.6 V)
     - 6.382 GHz
     - 4782 MHz
     - 0.1932 ns
     - 548.0 mV
     - 3.339 mA
   * - limit
     - 5 to 7 GHz
     - at least 500 MHz
     - at most 0.5 ns
     - at least 200 mV
     - at most 1.6 mA

Every pulse row holds on the schematic at every corner, and so do the project's rows at 40 % and 60 % duty with a square clock (5.522 to 6.413 GHz, 3500 to 4856 MHz, 0.1757 to 0.2861 ns and 228.3 to 544.6 mV). The least margin is on the amplitude at slow and cold: 19.5 % with the sine and 14.2 % at 60 % duty, where extraction costs up to 15 %. The draw from VREG misses its 1.6 mA at every corner.

A study run of this change (not committed) put the core's extracted netlist from ``make`` in place of its schematic in the same testbench, at the same five corners:

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14 20

   * - Corner, extracted core
     - fc
     - bw10
     - FWHM
     - vpp
     - draw from VREG
   * - typical
     - 5.706 GHz
     - 4056 MHz
     - 0.2145 ns
     - 393.9 mV
     - 2.645 mA
   * - slow_hot_low
     - 5.387 GHz
     - 3653 MHz
     - 0.2440 ns
     - 378.6 mV
     - 2.866 mA
   * - fast_cold_high
     - 6.057 GHz
     - 4585 MHz
     - 0.1896 ns
     - 360.7 mV
     - 2.333 mA
   * - slow_cold
     - 5.358 GHz
     - 3558 MHz
     - 0.2881 ns
     - 198.8 mV
     - 2.022 mA
   * - fast_hot
     - 6.145 GHz
     - 5115 MHz
     - 0.2052 ns
     - 505.0 mV
     - 3.339 mA

Extraction lowers fc by 0.18 to 0.25 GHz and vpp by 7 to 17 %. At slow and cold the amplitude falls to 198.8 mV, under the row's 200 mV, so the generator as built would miss the amplitude row there once its layout exists. The pending row of ``amplitude`` says so. The core's own rows, on its extracted netlist with the stand-in spike, hold at slow and cold (346.7 mV), because the real spike path gives only 10.7 to 11.3 mA there against the stand-in's 20 mA (the spike path's document, section "Figures").

Draw from VREG
--------------

The project's row ``draw_from_vreg`` holds the mean draw from VREG at 1.6 mA at every corner. The power row allows 9.8 mW from the 3.6 V input supply, 2.72 mA, and 2.18 mA with a fifth kept back as margin. Phase control (about 0.13 mA) and the LDO (about 0.08 mA) are estimated on top, which leaves 0.37 mA for the spread over crossings.

The generator draws 2.645 mA at typical. The core's testbench at typical on the schematic (``make``) draws 1.556 mA with the stand-in spike, cut at the falling clock edge, and the spike path's own circuits draw 1.063 mA in its spike testbench, 2.619 mA together. The hyperbola's tail after the pulse carries charge that rings nothing, and the spike path's clock chain and speed-up capacitor switch with every edge. Cutting the spike a fixed delay after its edge, a tank of higher Q with a lower peak, and a spike path that draws 0.45 mA or less come with the redesigns of the core and the spike path (``wellsizer:review:pulse_end`` and ``wellsizer:review:spike_cut`` in ``signoff/pending``). Until then ``draw_from_vreg`` stays open with these figures, and the power row stays open until the bpm testbench and the LDO exist.

Quench fault
------------

The ``[[fault]]`` entry ``quench_generator`` plants the same patch as the core's ``quench_tripled`` (the quench resistor tripled in the committed sizes, 88.6 to 265.8 ohm), redraws the views with ``make views SIZING=`` without sizing again, and expects ``envelope_fwhm`` to fail. The top cell simulates the core's redrawn schematic, so no layout is needed. In the fault run the faulted FWHM is:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - FWHM
     - FWHM, quench tripled
     - ratio
     - vpp, quench tripled
   * - typical
     - 0.2006 ns
     - 0.3338 ns
     - 1.66
     - 703.1 mV
   * - slow_hot_low
     - 0.2278 ns
     - 0.4702 ns
     - 2.06
     - 684.4 mV
   * - fast_cold_high
     - 0.1760 ns
     - 0.2954 ns
     - 1.68
     - 658.2 mV
   * - slow_cold
     - 0.2852 ns
     - 0.4794 ns
     - 1.68
     - 465.4 mV
   * - fast_hot
     - 0.1932 ns
     - 0.3148 ns
     - 1.63
     - 904.0 mV

The fault lengthens the pulse 1.63 to 2.06 times, but the longest faulted FWHM, 0.4794 ns at slow and cold, stays under the row's 0.5 ns, so the fault is not caught. The core's tank has a loaded Q of about 1.0, which sets the pulse's length, and its other losses (coil, load tap, base network) limit what tripling the quench resistor can do. The fault stays in ``signoff/pending`` with these figures until the core is redesigned so that the quench resistor takes most of the tank's loss. The signoff command reports the miss as "fails without the fault too", because the row's item ``envelope_fwhm`` fails for the missing layout with or without the fault, while its item ``envelope_fwhm/schematic`` passes in both.

Fast and hot
------------

Fast and hot (ff, bcs, 85 C, input supply 3.6 V, so VREG at 1.545 V) is a corner of ``signoff/pulsegen.toml`` beside slow and cold, for every testbench. The pulse rows hold there on the schematic (548.0 mV, 0.1932 ns). The spike path leaves its window there: its fitted I0 is 28.55 to 28.89 mA over the four clocks against the window's 24 mA, with a rest current of 456.8 to 464.4 uA, under the 670 uA of its row. The generator draws the most from VREG there, 3.339 mA. Both stay open in ``signoff/pending``. The core's rows on its extracted netlist with the stand-in spike hold at fast and hot (5.937 GHz, 5452 MHz, 0.2165 ns, 327.1 mV).
