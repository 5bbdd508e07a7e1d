Pulse generator: the oscillator core
====================================

The pulse generator follows the spike-switched cross-coupled LC oscillator of "A Low-Power SiGe Impulse Radio-UWB Transmitter with Biphase Modulation Function" (Section II). Each tail-current spike lets the pair's negative resistance overcome the tank loss for a fraction of a nanosecond, the tank rings near 6 GHz, and the quench resistor damps the ring once the spike has decayed. This release holds the core of it: the npn13G2 pair, the centre-tapped inductor, the tank and load-tap capacitors, the quench resistor and the base network. The spike path, phase control and the LDO come later.

All figures below come from one run of ``make`` (``wellsizer size pulsegen`` followed by ``wellsizer views pulsegen``) on the committed ``blocks/pulsegen/design.tcl``, unless the text names another run.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VREG
     - supply
     - 1.5 V, into the inductor's centre tap
   * - VSS
     - ground
     - substrate and the shunt tap capacitors
   * - TAIL
     - inout
     - the pair's joined emitters, fed later by the spike mirror
   * - BIASP, BIASN
     - input
     - far ends of the base resistors, held at VREG until phase control lands
   * - OUTP, OUTN
     - output
     - 50 ohm to ground each, through the load tap

The inductor (L1, inductor3) spans the collectors CP and CN, with its centre tap on VREG. Each collector drives the opposite base through a MIM capacitor (C3, C4), and each base is biased through a 1 kohm rppd resistor (R2, R3). The tank capacitor is split into two equal MIMs connected in opposite senses (C1, C2), so the bottom plates load both sides alike. The quench resistor (R1) sits across the tank. Each output is coupled through a series MIM (C5, C6) into a shunt MIM (C7, C8) and the 50 ohm load.

Inductor model
--------------

The kit ships no model for inductor3 and no field solver is installed, so wellsizer writes a lumped model (``blocks/pulsegen/pulsegen_core_inductor3.lib``). The inductance comes from the current-sheet expression for an octagonal spiral, with the coefficients 1.07, 2.29, 0 and 0.19 (Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", Section III). The series resistance is the TopMetal2 sheet resistance of the kit's typical stack (11 mohm per square, 3 um thick) times the number of squares along the mean octagon, raised by the skin effect at the centre frequency and by aluminium's temperature coefficient (3.53e-3 per kelvin, as in the kit's parasitic resistor model). The capacitance between the ends is the overlap of the underpass with the turns it crosses. The two halves are coupled with k = 0.6, an assumption that sets only the common-mode inductance. The differential inductance is exact by construction. Capacitance to the substrate is left to the extraction, so it is never counted twice.

.. list-table::
   :header-rows: 1

   * - Geometry
     - Inductance
     - Series resistance at 6 GHz, 27 C
     - Skin factor
     - Q at 6 GHz
   * - 2 turns, 6 um wide, 2.1 um spacing, 80 um inner diameter
     - 0.691 nH
     - 3.15 ohm
     - 2.76
     - 8.3

The plan expected a Q near 15. With the current crowded into one skin depth on TopMetal2 the model gives 8.3, so the inductor's loss (4.65 mS across the tank) is larger than the load's (2.5 mS). The quench resistor is sized against both, as below.

Sizing
------

wellsizer first characterises the kit's devices at the typical corner with two short ngspice runs. The first sweeps the fT of a single-emitter npn13G2 against current (read at 20 GHz, on the -20 dB per decade slope) and measures two MIMs and two lengths of rppd at each width, which give the area and edge capacitance and the sheet and head resistance. The fT peaks at 344 GHz near 2.56 mA per emitter. The pair's Nx is the smallest that carries the pair current of the design file (16 mA, the whole planned spike in one device) at no more than that current per emitter, which gives Nx = 7. The second run biases an Nx = 7 device at half the tuning current of 3 mA and reads its base capacitance (collector held) and its collector and feedback capacitances (base held) at 6 GHz. The sizes then follow from the design choices in ``blocks/pulsegen/design.tcl``.

The load tap is a two-capacitor L-section. The shunt capacitor across the 50 ohm load is set by its Q (1.0 at 6 GHz), and the series capacitor is then the one that makes the load look like 200 ohm in parallel with a capacitance, seen from the collector. The cross-coupling capacitor gives a coupling ratio k = (Ccc - Cbc) / (Ccc + Cb) of 0.8 onto the opposite base. The quench resistor takes half the tank's conductance, so its conductance equals the sum of the load's, the inductor's and the base network's. The tank capacitor is what the inductor needs at 6 GHz less what the devices, the coupling capacitors (with their Miller factors) and the tap bring.

.. list-table::
   :header-rows: 1

   * - Device
     - Value
     - Drawn
   * - C1, C2 tank (each)
     - 402 fF
     - cap_cmim 16.31 x 16.31 um
   * - C3, C4 cross-coupling
     - 234 fF
     - cap_cmim 12.45 x 12.45 um
   * - C5, C6 tap series
     - 645 fF
     - cap_cmim 20.68 x 20.68 um
   * - C7, C8 tap shunt
     - 530 fF
     - cap_cmim 18.75 x 18.75 um
   * - R1 quench
     - 134 ohm
     - rppd 8 x 3.86 um
   * - R2, R3 base
     - 1.00 kohm
     - rppd 1 x 3.62 um
   * - Q1, Q2 pair
     - npn13G2
     - Nx = 7

The whole tank then holds 1.02 pF differential, for a resonance of 6.00 GHz.

Schematic
---------

``blocks/pulsegen/pulsegen_core.sch`` is the drawn template ``pulsegen_core_template.sch`` with its sizes filled in from ``pulsegen_core.sizes``. The coil sits on top with its centre tap up to VREG, and CP and CN run down either side. The tank capacitors and the quench resistor lie across CP and CN, the pair sits below with its emitters joined to TAIL, and the coupling capacitors cross over to the opposite bases. The taps hang off the sides to OUTP and OUTN. Each size in the template is a placeholder ``@{key}`` that names a key of the sizes file, and a key that the sizes file lacks stops the tool. The netlist of the filled template has the same devices, nets and values as the label-per-pin schematic that the first core was signed off with (test ``xschem.test``).

Before ``wellsizer views`` writes a view it checks every size the views read. Each must be present and positive, drawable by the kit's PCells (the rppd and cmim ranges, the whole Nx of npn13G2 and the 5 nm grid, read from the kit's ``sg13g2_tech.json``) and consistent with the figures it was derived from: each MIM's capacitance from its sides, each resistor's value from its length, the inductance and series resistance from the coil's geometry, the resonance from the inductance and the tank capacitance, and Nx from the characterised device. A sizes file cut inside a value, a zero-width MIM or a missing key is refused with the key and the file named, and no view is touched.

Critical current
----------------

The closed form 4 VT / (k Rp) leaves out the npn13G2's emitter and base resistance, so wellsizer finds the critical current by constant-tail transients of the netlisted core on the kit's models at each corner of the limits file. Each run holds the tail current constant, kicks the tank with a 5 fC current pulse into OUTP, and compares the tank's envelope between 3 and 4 ns with that between 10 and 11 ns. A run whose late envelope is larger, or above 20 mV (far above anything the kick leaves), oscillates. Four rounds of four parallel runs narrow the bracket from 0.3 to 24 mA to one 0.7 % wide, whose geometric mean is reported. A last run at twice the critical current gives the amplitude the pair holds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Critical current
     - Held at the load, 2 x critical
     - Held across the tank
   * - typical (tt, 27 C)
     - 2.50 mA
     - 194 mV
     - 380 mV
   * - slow_hot_low (wcs, 85 C)
     - 3.48 mA
     - 256 mV
     - 498 mV
   * - fast_cold_high (bcs, -40 C)
     - 1.71 mA
     - 139 mV
     - 273 mV

The held amplitude is at a constant tail current and is only an indication. The amplitude row is measured on the pulse bench, which comes with the spike path.

Budgets
-------

``wellsizer size pulsegen`` prints every budget with its margin, and stops without writing anything when one is missed.

.. list-table::
   :header-rows: 1

   * - Budget
     - Figure
     - Bound
     - Margin
   * - planned peak spike current against twice the critical current at slow_hot_low
     - 16 mA
     - at least 6.96 mA
     - 130 %
   * - planned peak spike current against Nx times the current of peak fT
     - 16 mA
     - at most 17.95 mA
     - 12 %
   * - quench conductance against the next largest tank loss (the inductor)
     - 7.46 mS
     - at least 4.65 mS
     - 61 %
   * - tank resonance against the centre_frequency row
     - 6.00 GHz
     - 5 to 7 GHz
     - 17 % to the upper bound
   * - base network settling to 98 % against half a clock period (finding 6)
     - 1.08 ns
     - at most 2.5 ns
     - 131 %

Checks against second simulations
---------------------------------

Each figure that wellsizer reports is compared once with a second simulation or an independent expression in ``make test``. The tests size the core afresh into a folder of their own and compare with that run, so a change in the code shows at once and not through stale committed numbers. The figures below come from the committed sizes, which the fresh run reproduces to 1e-6 (test ``pulsegen-1.2``). The critical-current envelopes were read from the decks of ``pulsegen-3.1`` and ``pulsegen-3.2`` run on the committed sizes. Each budget's figure and bound is also compared with a hand calculation on a fixed sizes file (``tests/cases/pulsegen/budgets.sizes``), and ``tests/mutants/`` holds three deliberate bugs (settling divided by the base resistance, the least instead of the largest other tank loss, the fT sweep read one point off) that those tests must catch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Result (run of ``make test``)
   * - inductance
     - modified Wheeler expression, octagonal K1 = 2.25, K2 = 3.55
     - within 1 % at the first geometry; the test passes within 10 % and fails a wrong turn count or a factor of 2
   * - tank resonance
     - ngspice AC run of the xschem netlist of the core with the tail at 3 mA, peak of the differential impedance
     - 6.04 GHz simulated against 6.00 GHz predicted
   * - load tap
     - AC run of the tap alone at 6 GHz
     - 199.9 ohm against 200 ohm designed
   * - inductor loss
     - AC run of the inductor model alone
     - 4.58 mS against 4.65 mS
   * - critical current
     - constant-tail transients of 30 ns at 1.05 and 0.95 times the critical current, at every corner
     - above it the envelope grows from 4.6 to 74 mV (typical), 4.4 to 100 mV (slow_hot_low) and 5.1 to 53 mV (fast_cold_high); below it it falls from 0.23 mV to 0.22 uV, 0.31 mV to 0.90 uV and 0.17 mV to 0.065 uV
   * - held amplitude, load against tank
     - the tap's capacitive divider with the 50 ohm load at 6 GHz, 0.50
     - 0.512, 0.514 and 0.509 at the three corners
   * - base network settling to 98 %
     - transient of the core with BIASP stepped by 30 mV and the tail at 0.3 mA
     - 1.04 ns simulated against 1.08 ns predicted
   * - spiral capacitance to the substrate
     - the kit's Magic coefficients for TopMetal1 and TopMetal2 (area and fringe) on the drawn metal, with no shielding between turns
     - 57.5 fF extracted against 67 fF; the test passes between 75 % and 100 %

Layout
------

``blocks/pulsegen/pulsegen_core_layout.py`` draws the core with the kit's PCells (inductor3, npn13G2, cmim, rppd, ptap1) and routes it in the same script, with every placement computed from the sizes file. The inductor sits at the top, kept as its own PCell instance, with its pins on its bottom edge. Everything else hangs below it in a block mirrored about the inductor's axis. CP and CN run straight down from LA and LB as 6 um TopMetal1 trunks, and VREG runs down the axis on TopMetal2. The tank capacitors sit either side of the axis just under the pins, with the tap capacitors further out toward OUTP and OUTN. The quench resistor lies across the axis under them, the pair below it with its emitters joined on the axis, and the cross-coupling capacitors and base resistors below the pair. ptap1 rails and straps tie the substrate to VSS beside every device. Every port is labelled on metal in the top cell, and CP and CN are labelled on their trunks.

The script refuses, before it draws anything, every size that the kit's PCells cannot draw as asked: rppd width and length and the cmim sides outside the ranges of the kit's ``sg13g2_tech.json``, an Nx or a turn count that is not whole or out of range, a length off the 5 nm grid, and an inductor width, space or diameter off the inductor's 0.01 um grid or under its minimum. The rppd PCell draws a width or length under 0.5 um at 0.5 um without an error, and the inductor3 PCell widens a diameter under its least for the width, space and turns (58.82 um at 6 um, 2.1 um and two turns, from the kit's own function), so neither can be left to the PCell. After placing each rppd and cmim the script also compares the drawn body with the asked size.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cell
     - 168.2 x 231.1 um, 38,877 um2 (the inductor's marker alone is 168.2 x 168.2 um)
   * - signoff drc
     - no violation in the kit's KLayout deck (density and antenna rules are not run by the command)
   * - signoff lvs
     - 14 devices and 7 ports match; the command extracts the inductor with the kit's KLayout deck

Extraction
----------

Magic cannot extract the inductor, so the core is signed off on its own extracted netlist (``build/pex/pulsegen_core.spice``, written by ``blocks/pulsegen/pulsegen_core_pex.tcl``, which runs the Magic procedures of ``pulsegen_core_magic.tcl``). Magic extracts the layout with the inductor's instance deleted and its three pins painted back, and the inductor is inserted there as the kit device inductor3, whose lumped model comes from ``spice.include``. The npn13G2 emitters, which Magic alone leaves unconnected, are joined to the Metal1 over each window and counted into Nx. Each device takes the name of the schematic device whose named nets it shares, so that benches can probe it. Every schematic device must find exactly one extracted device and every extracted device a name, and each w, l and Nx must equal the sizes file to half the kit's grid, so a resistor joined to an inner net or a device drawn from other sizes stops the extraction.

The spiral's capacitance to the substrate comes from a second Magic run of the inductor cell alone, cut where the centre tap meets the outer turn. That run reads only the spiral's metal and vias. The PCell covers the spiral with NoFill markers on every metal level, and Magic reads them as obstruction metal and takes them as a shield. With them, the spiral read 16.2 fF, about a quarter of what the kit's own coefficients give for the drawn metal. Without them it reads 57.5 fF (26.4 fF on the LA half, 28.8 fF on the LB half and 2.3 fF on the tap lead). Each half winding's share is split equally between its two ends, so CP gets 13.2 fF, CN 14.4 fF and VREG 29.9 fF. The 14.1 fF that Magic finds between the spiral's pieces is left out, because the model holds the capacitance between the ends.

The command reports 199.1 fF of wiring on this netlist (141.6 fF from the core and 57.5 fF from the spiral). Seen from the outputs with the tail at 3 mA, the tank resonates at 6.08 GHz on the schematic and at 5.92 GHz on the extracted netlist (AC runs of both netlists at the typical corner).

Rules for the parts still to come
---------------------------------

These rules come from the second review of the plan (``design_review.rst``) and bind the parts that are not built yet. Each stays on the pending list until its part is built and the case is run.

The speed-up capacitor of the spike network is reset to a defined voltage by a switch in every low phase of the clock, and the spike is sized from that charge. The pulse bench also runs with the clock at 40 % and 60 % duty.

The LDO is held to the 3 % band of VREG after the clock starts and after it stops, without the preload source, at every corner. Its loop and the decoupling capacitor are sized for this. An LDO start-up bench ramps VIN from zero, fast and slow, at every corner and at slow and cold, and VREG must settle within 3 % and never exceed 1.65 V.

power_mw adds the decoupling capacitor's net discharge over the averaging window (its capacitance times the fall of VREG, divided by the window's length) to the mean input current.

The crossings study runs the bpm bench with its mismatch samples at every crossing, including hot at 3.6 V, as well as the pulse bench.
