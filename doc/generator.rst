Pulse generator: the top cell
=============================

The top cell ``pulsegen`` joins the two cells of the generator that are built: the spike path (``doc/spike_path.rst``) and the oscillator core (``doc/design.rst``). The spike path turns each rising CLK edge into a current spike that it sinks from TAIL, and TAIL is the emitters of the core's pair, so the core rings once for each clock period. The top cell is where the specification's pulse rows are measured, driven from CLK as the generator will be, and no longer from a stand-in for the spike.

Two parts of the generator are still missing, and the figures below say what stands in for them. Phase control is not built, so the top cell brings out BIASP and BIASN as ports and its pulse testbench drives them from bench sources, as the core's testbench does. The top cell has no layout yet, so its rows are held on its schematic, with the core's schematic inside it and not the core's extracted netlist. Both keep the specification's pulse rows open in ``signoff/pending``.

Unless the text names another run, the figures below come from ``signoff run signoff/pulsegen.toml`` as ``make signoff`` ran it on the tree of commit 198f5f7, called the signoff run below, and the quench fault's figures from the fault runs of the same sign-off, called the fault run. They are those of the third core (``doc/design.rst``) and the spike path recalibrated to it. Every run is fixed, so ``make test`` gives the same figures.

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
     - pulse clock, 200 MHz, a sine or a square wave from 0 to VREG, held low until VREG is in its band
   * - BIASP, BIASN
     - input
     - the pair's base bias, VREG plus and minus half the phase offset; ports until phase control exists
   * - OUTP, OUTN
     - output
     - differential pulse into 100 ohm (50 ohm to ground on each side)

A clock that runs through a fast power-up gives pulses outside the pulse rows, and a tail current far over its nominal, until the spike path's rail settles. That is why CLK is held low until VREG is in its band.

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

``vreg_ma`` is read twice in the tests. ``generator-2.1`` runs the testbench at typical with ngspice's own ``meas tran ... avg i(vsup)`` over the same window added, and holds the two within 0.5 % of each other, with the current that VREG delivers reading positive (1.830 mA in the signoff run). ``generator-2.2`` runs the same deck with the top cell replaced by 1.2 kohm from VREG and a Gaussian 6 GHz tone on OUTP, and reads 1.25 mA within 0.1 % and fc 6 GHz within 0.2 %. A record without the ``ivreg`` column, with a line short of it, or with a value that is not a number is refused with the file and line named (``pulse-6.8`` to ``pulse-6.13``).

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
     - draw from VREG, third period
   * - typical
     - 6.133 GHz
     - 2704 MHz
     - 0.3191 ns
     - 322.2 mV
     - 1.830 mA
   * - slow_hot_low
     - 5.797 GHz
     - 2413 MHz
     - 0.4450 ns
     - 317.9 mV
     - 1.994 mA
   * - fast_cold_high
     - 6.503 GHz
     - 3146 MHz
     - 0.2804 ns
     - 302.0 mV
     - 1.602 mA
   * - slow_cold (ss, wcs, -40 C, VIN 2.7 V)
     - 5.770 GHz
     - 2380 MHz
     - 0.4697 ns
     - 138.4 mV
     - 1.401 mA
   * - fast_hot (ff, bcs, 85 C, VIN 3.6 V)
     - 6.486 GHz
     - 3251 MHz
     - 0.3005 ns
     - 430.2 mV
     - 2.308 mA
   * - limit
     - 5 to 7 GHz
     - at least 500 MHz
     - at most 0.5 ns
     - at least 200 mV
     - at most 1.6 mA

Every pulse row holds on the schematic at every corner but slow and cold, where the amplitude is 138.4 mV against 200 mV. The spike path gives only 7.65 to 7.88 mA there against the 14 mA the core was sized for (the spike path's document, section "Recalibrated to the third core"), and the core's sizing saw 214.9 mV at slow and cold with I0 at 11.2 mA, the window's low edge. The amplitude also fails, for the same reason, at the crossing of slow transistors with fast passives, cold and the low input supply (MOS ss, HBT wcs, rppd and MIM bcs, -40 C, VIN 2.7 V), with the core's schematic and with its extracted netlist inside the top cell. fc, bw10 and FWHM hold there. The core alone, with the nominal stand-in spike, keeps 256.1 mV at slow and cold on its extracted netlist. At 40 % and 60 % duty with a square clock the rows give 5.757 to 6.514 GHz, 2316 to 3251 MHz, 0.2809 to 0.4701 ns and 132.2 to 424.5 mV, and the amplitude misses at slow and cold in the same way. The FWHM at slow_hot_low and slow and cold (0.445 and 0.470 ns) is longer than the core's with the stand-in (0.384 and 0.385 ns extracted), because the spike path's spike is weaker and longer there (t0 128.5 and 140.1 ps). The draw from VREG misses its 1.6 mA at every corner but slow and cold.

At the second core a study run put the core's extracted netlist in place of its schematic in this testbench and found extraction lowered fc by 0.18 to 0.25 GHz and vpp by 7 to 17 %. That study was not repeated for the third core, whose schematic already misses at slow and cold.

Draw from VREG
--------------

The project's row ``draw_from_vreg`` holds the mean draw from VREG at 1.6 mA at every corner. The power row allows 9.8 mW from the 3.6 V input supply, 2.72 mA, and 2.18 mA with a fifth kept back as margin. Phase control (about 0.13 mA) and the LDO (about 0.08 mA) are estimated on top, which leaves 0.37 mA for the spread over crossings.

The generator draws 1.830 mA at typical, against 2.645 mA with the second core. The core's testbench at typical on the schematic draws 0.856 mA with the stand-in spike, which is cut 1 ns after its edge, and the spike path's own circuits draw 0.703 mA in its spike testbench, 1.559 mA together. The rest is the spike path's own spike, which is still cut only at the falling clock edge: it carries 4.57 pC a period at typical against the stand-in's 3.28 pC, about 0.26 mA more at 200 MHz. Cutting the spike a fixed delay after its edge and a spike path that draws 0.45 mA or less come with the spike path's redesign (``wellsizer:review:spike_cut`` in ``signoff/pending``). Until then ``draw_from_vreg`` stays open with these figures, and the power row stays open until the bpm testbench and the LDO exist. These draws are third-period figures, taken while the spike path's rail and reset regulators still settle after the clock starts, and the settled draw is higher. With the settled draw and the 0.21 mA estimated for phase control and the LDO, the estimate at fast and hot is over the power row's 9.8 mW.

Quench fault
------------

The ``[[fault]]`` entry ``quench_generator`` plants the same patch as the core's ``quench_tripled`` (the quench resistor tripled in the committed sizes, 166.8 to 500.4 ohm), redraws the views with ``make views SIZING=`` without sizing again, and expects ``envelope_fwhm`` to fail. The top cell simulates the core's redrawn schematic, so no layout is needed. In the fault run the faulted FWHM is:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - FWHM
     - FWHM, quench tripled
     - ratio
     - vpp, quench tripled
   * - typical
     - 0.3191 ns
     - 0.6041 ns
     - 1.89
     - 495.1 mV
   * - slow_hot_low
     - 0.4450 ns
     - 0.6703 ns
     - 1.51
     - 484.5 mV
   * - fast_cold_high
     - 0.2804 ns
     - 0.4963 ns
     - 1.77
     - 460.1 mV
   * - slow_cold
     - 0.4697 ns
     - 0.7812 ns
     - 1.66
     - 294.3 mV
   * - fast_hot
     - 0.3005 ns
     - 0.4529 ns
     - 1.51
     - 630.3 mV

The faulted FWHM is over the row's 0.5 ns at typical, slow_hot_low and slow and cold, so ``envelope_fwhm/schematic`` fails and the fault is caught. At the fast corners it stays under the row, as the core's sizing predicts for the fast corners (``doc/design.rst``, section "Pulse budgets and the window"). The second core's fault reached only 0.4794 ns here.

Fast and hot
------------

Fast and hot (ff, bcs, 85 C, input supply 3.6 V, so VREG at 1.545 V) is a corner of ``signoff/pulsegen.toml`` beside slow and cold, for every testbench, and of the core's sizing. The pulse rows hold there on the schematic (430.2 mV, 0.3005 ns). The spike path leaves its window there: its fitted I0 is 19.21 to 19.74 mA over the four clocks against the window's 16.8 mA, with a rest current of 321.7 to 325.6 uA, under the 328 uA of its row. The generator draws the most from VREG there, 2.308 mA. Both stay open in ``signoff/pending``. The core's rows on its extracted netlist with the stand-in spike hold at fast and hot (6.002 GHz, 3425 MHz, 0.3247 ns, 261.5 mV).
