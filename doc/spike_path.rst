Pulse generator: the spike path
===============================

The spike path turns each rising edge of CLK into the tail current that the oscillator core was sized for, a rest current plus I0 / (1 + t/t0) that the falling edge cuts off. A CMOS Schmitt trigger on VREG squares the clock. Its last driver stage runs from a PTAT rail and lifts the base node N of an npn13G2 mirror through a speed-up capacitor, so the node steps up by a fixed number of VT whatever the temperature. The mirror's diode then discharges the node's fixed capacitance, which gives the hyperbolic decay, and the mirror's output is the pair's tail. While CLK is low a transmission gate holds N at the voltage of a replica diode, so every spike starts from the same state. A delta-VBE cell of the cell's own biases everything.

The cell is built and sized at transistor level and signed off on its schematic. Its layout is not drawn yet (``wellsizer:layout:spike_path`` in ``signoff/pending``). The generator's top cell joins it to the core on their schematics (``doc/generator.rst``).

Unless the text names another run, the figures in the sections after the next one come from the run of ``wellsizer size pulsegen`` at commit 38bc423, called the sizing run below, when the spike path was sized for the second core's 20 mA spike. The committed ``pulsegen_spike.sizes`` now holds its recalibration to the third core, described in the next section. ``make`` gives the same sizes and figures, since every run is fixed. The sign-off figures come from ``signoff run signoff/pulsegen.toml`` on the tree of commit 3c32e68, called the signoff run below.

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
   * - TAIL
     - output
     - the mirror's collectors, joined to the pair's emitters in the generator

Recalibrated to the third core
------------------------------

The third core (``doc/design.rst``) is sized for a spike of 14 mA with t0 of 95 ps at 27 C, so I0 t0 / VT is 51.4 pF, and a rest current of 0.2 mA. The spike path reads both from the core's sizes and recalibrates itself. The reference is then 25 uA (two units of the delta-VBE cell's 12.5 uA), and the calibration at typical settles at a node capacitance of 5.51 pF and a speed-up share of 0.129. The spike itself is still cut at the falling clock edge, and the delayed reset and the cell's own draw budget come with its redesign (``wellsizer:review:spike_cut``).

With the driver chain as it was (a taper of 3, which chose a 400 um driver PMOS), the recalibrated cell missed its own budget on the mean VREG current at fast_cold_high: 1.024 mA against the spike charge times the clock rate plus its bias currents, 0.955 mA. The spike's charge had fallen by a third, and the chain's switched capacitance had not. A smaller base for the driver's steps (140 um, which chose 280 um) passed that budget but left the least I0 over the samples at 11.17 mA, under the window's 11.2 mA. A taper of 4 chose a 200 um driver PMOS and passes every budget, and it is committed. These three were runs of ``wellsizer size pulsegen`` on this release's code, the first inside ``make`` and the other two with ``-cells "pulsegen_core pulsegen_spike"``.

.. list-table::
   :header-rows: 1

   * - Corner, sine clock
     - I0
     - t0
     - I0 t0 / VT
     - Charge
     - Rest current
     - Mean VREG current, third period
   * - typical
     - 13.89 mA
     - 95.4 ps
     - 51.23 pF
     - 4.569 pC
     - 230.9 uA
     - 703.3 uA
   * - slow_hot_low
     - 13.30 mA
     - 128.5 ps
     - 55.35 pF
     - 5.480 pC
     - 241.2 uA
     - 684.8 uA
   * - fast_cold_high
     - 12.71 mA
     - 72.7 ps
     - 45.96 pF
     - 3.513 pC
     - 202.3 uA
     - 707.8 uA
   * - slow_cold
     - 7.88 mA
     - 140.1 ps
     - 54.90 pF
     - 3.679 pC
     - 150.0 uA
     - 537.1 uA

These come from the fresh sizing of ``make signoff`` on the tree of commit 198f5f7. The window is 11.2 to 16.8 mA and 41.1 to 61.7 pF. Over the four clocks the corners of the limits file hold it, with I0 from 12.71 to 13.89 mA, and 20 mismatch samples at typical give 11.73 to 16.31 mA (sigma 7.7 %) and 47.3 to 60.0 pF. At slow_cold I0 is 7.65 to 7.88 mA, 0.56 of the nominal against 0.67 at the second core's 20 mA, and it stays pending with fast_hot. The cell's mean VREG current over the third period with the sine clock fell from 1.063 to 0.703 mA at typical, most of it from the smaller driver. The cell draws more once its rail and reset regulators settle.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Devices and role
   * - Delta-VBE cell
     - QB (8 units, diode-connected) against QA (128 units) with R1 (5.74 kohm) in its emitter. The PMOS mirror M1 and M2 (16/4 um) forces equal currents, so R1 carries VT ln 16 / R1, 12.5 uA at 27 C. M3 to M5 and M41, M42 are the start-up.
   * - VP and bias
     - M6 copies the unit current into R2, which gives VP = 0.75 V at 27 C. M7 and M8 make the NMOS bias NBIAS. M9 and M10 copy three units (37.5 uA) into N and into the replica.
   * - Rail regulator
     - An NMOS-pair OTA (M11 to M15) drives the PMOS pass device M16, and the divider R3 and R4 feeds back 3/4 of RAIL, so RAIL = 4/3 VP, 1.0 V at 27 C. M17 sinks 25 uA and M18 is 300 pF of lv NMOS gate capacitance.
   * - Reset regulator
     - M19 to M26, the same circuit with unity feedback, hold B at the replica's voltage. The replica QR has as many units as the diode and carries the same reference current.
   * - Clock path
     - The Schmitt trigger (M27 to M32) and two inverters run from VREG, and the driver M37 and M38 runs from RAIL with its n-well on RAIL. Each stage is three times the one before, up to a 400 um PMOS.
   * - Reset switch
     - M39 (60 um) and M40 (120 um) join N to B while CLK is low. They open two stages before the driver rises.
   * - Node and mirror
     - C1 (1.00 pF) from the driver output D to N, C2 (6.50 pF) from N to VSS, the diode QD (4 units) and the tail QT (32 units), all npn13G2 with Nx = 1.

The mirror ratio is 8. A study of this circuit with ideal sources (section "Compared with ideal sources" below) used the same ratio with a single diode and a tail of Nx 8. We use arrays of units instead, because the kit gives every npn13G2 instance its own 10 % area spread whatever its Nx, and only separate instances average. The tail has 32 units rather than 8 because the spike's shape depends on the current density. At 2.5 mA a unit is deep past its high-injection knee (effective ideality 3.5), and the node then discharges almost linearly at the top. In short study runs with an ideal driver and reset (not committed), a tail of 8 units gave a decay from the peak to a tenth that an exponential fitted better (8 % rms) than the hyperbola did (14 %). With 32 units at 0.625 mA each, the hyperbola fitted to about 5 % and the exponential to 13 %. The quench resistor's authority over the pulse's end rests on the hyperbola's slow tail (the core's document, section "Pulse budgets and the window"), so the shape matters as much as I0.

The reference current is a copy of the delta-VBE cell's unit current. It is PTAT and follows the rppd corner (10 % either way), and an error in it reaches I0 at about half its size (the same study). Across the corners of the limits file this keeps I0 within 8 %, because the PTAT rest current makes up for most of the mirror's own temperature dependence. The start-up compares a copy of the cell's current with a weak sink (M4, 0.5/40 um), so it releases only when current flows. A first version watched the diode node's voltage instead, and the design review showed that a 1 ns VREG ramp at slow and cold leaves the dead cell's diode node above the detector's threshold (finding 18).

Both regulators are slow loops behind large decoupling. Each driver edge takes about 1 pC from RAIL, and each reset returns about 0.8 pC to N from B, so 300 pF keeps each droop near 3 mV. The MOS capacitors are 10 um by 1 um units, since a long channel would put its own resistance in series at the speed of an edge.

Sizing
------

The recipe is ``blocks/pulsegen/pulsegen_spike.tcl`` and the design choices are in ``blocks/pulsegen/design.tcl``. wellsizer first reads the core's sizes for the pair (Nx 8, its 1 kohm base resistors, the phase offset) and its critical currents, and takes from the core's characterisation the rppd figures at 1 um width (the width of the core's base resistors) and the MIM figures. It characterises only one decoupling unit (127.8 fF) at the typical corner. The equations then set the resistors, the unit counts, the reference copies and the driver chain. R1 is VT ln(128/8) over the unit current, R2 is VP over it, and R3 and R4 divide RAIL by 4/3 at 10 uA. The reference current is the rest current (0.3 mA) over the mirror ratio, and the recipe refuses a design where that is not a whole number of unit currents.

The tail's headroom is checked next, at each corner of the limits file with VREG at the low end of its band (1.455 V). One device of the pair carries the window's top current (24 mA) from the lower base bias through its 1 kohm resistor, which gives the emitter's voltage. The tail beside it mirrors the same current, and its VCE is swept down to where its current falls 5 % below the straight line through its currents at 0.6 V and 1 V. That line, rather than one current, is the reference because self-heating tilts the active region by about 14 % per volt. The same runs at 27 C and at -40 C and 85 C give the emitter's voltage that the testbench holds TAIL at.

The driver is sized at slow and cold, where the PTAT rail gives its PMOS the least gate drive (0.77 V). wellsizer runs the spike testbench there with the driver PMOS at 200, 400 and 800 um and takes the smallest width where doubling gains less than 10 % of I0.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Driver PMOS at slow_cold
     - I0 (mA)
     - t0 (ps)
   * - 200 um
     - 10.34
     - 151.4
   * - 400 um (taken)
     - 11.54
     - 138.9
   * - 800 um
     - 12.22
     - 133.6

Last, three quantities are calibrated at typical with the sine clock: the speed-up share of the node capacitance sets I0, the node capacitance sets I0 t0 / VT, and R2 sets the rail. Each round runs the present point and one step of each capacitance, solves for the move in the log domain and corrects R2 by the rail's error. Three rounds reach 20.01 mA, 73.44 pF and 0.9999 V against 20 mA, 73.46 pF and 1.0 V. The speed-up share ends at 0.133 of 7.50 pF, and R2 at 0.976 of its equation's value, because with R2 at that value the loaded rail sat 2.4 % above its target.

Spike testbench
---------------

The testbench ``pulsegen_spike_tb_spike.sch`` is drawn like the core's pulse testbench. BCLK drives CLK with a 200 MHz sine from 0 to VREG when the parameter ``duty`` is 0, and otherwise with a square clock of that duty and 50 ps edges. Both rise through VREG / 2 a quarter period after each period starts. BTAIL holds TAIL at the pair's emitter voltage at the spike's peak, VREG less 1.036 V at 27 C, rising by 0.19 mV per kelvin, and VTAIL measures the current into TAIL. VREG is at the low end of its band for the low input supply (slow_hot_low), at the high end for the high one (fast_cold_high) and at 1.5 V otherwise. The deck writes the third period, opened 200 ps before its rising edge, to ``spike.txt`` at 1 ps, and the corner's temperature to ``temperature.txt``. It prints the rail just before the edge (``rail_v``), the mean VREG current (``supply_ua``) and the highest voltage on any lv MOS gate (``gate_high``).

The testbench runs at the corners of the limits file and at slow and cold (MOS ss, HBT, resistors and capacitors wcs, -40 C, VIN 2.7 V), which the project adds as a corner of its own in ``signoff/pulsegen.toml``. Every row of the project runs there too. The core's own rows hold at slow and cold on its extracted netlist with the stand-in spike, at 5.57 GHz, 3869 MHz, 0.242 ns and 346.7 mV in the signoff run, and the quench fault there gives 0.393 ns, 1.62 times the nominal FWHM, which the row does not catch either.

Since the generator's top cell was built, fast and hot (MOS ff, HBT, resistors and capacitors bcs, 85 C, VIN 3.6 V, so VREG at 1.545 V) is a corner of ``signoff/pulsegen.toml`` too. There the spike path leaves its window: the signoff run of ``doc/generator.rst`` gives a fitted I0 of 28.55 to 28.89 mA over the four clocks against the window's 24 mA, I0 t0 / VT of 66.47 to 66.51 pF and a rest current of 456.8 to 464.4 uA. The spike path is not sized against this corner yet (design review, finding 25).

Measured figures
----------------

``wellsizer measure spike DIR`` reads the two files and prints six figures. The rest current is the mean of the first 100 ps, which must be quiet (a spread within 2 % of the peak excess). The fit runs from the peak to the last sample above a tenth of the peak excess over the rest current. It minimises the rms of (fitted / simulated - 1), so the tail near the core's critical current weighs as much as the peak, and it searches t0 on a logarithmic grid and refines it by golden section, with I0 solved in closed form at each t0. A fit error above 0.1 is refused as a poor fit. An exponential decay fits a hyperbola no better than 0.19, and the simulated spikes fit to 0.05 or 0.06.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Figure
     - Definition
   * - i0_ma
     - fitted I0, in mA
   * - t0_ps
     - fitted t0, in ps
   * - ctail_pf
     - I0 t0 / VT at the run's temperature, in pF
   * - fit_error
     - rms of (fitted / simulated - 1) over the fitted samples
   * - charge_pc
     - the integral of the current above rest from the last sample below a tenth of the peak excess before the peak to the first sample below rest after it, in pC
   * - rest_ua
     - the rest current, in uA

Figures
-------

The table gives the sizing run's figures. The signoff run gives the same figures at typical on the same schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 12 10 10 10 10

   * - Run
     - I0 (mA)
     - t0 (ps)
     - I0 t0 / VT (pF)
     - Fit error
     - Charge (pC)
     - Rest (uA)
     - VREG (uA)
   * - typical, sine
     - 20.01
     - 94.9
     - 73.44
     - 0.056
     - 6.44
     - 328
     - 1063
   * - typical, 40 %
     - 19.38
     - 97.2
     - 72.86
     - 0.054
     - 6.11
     - 336
     - 969
   * - typical, 50 %
     - 19.25
     - 97.9
     - 72.91
     - 0.053
     - 6.40
     - 332
     - 966
   * - typical, 60 %
     - 19.15
     - 98.5
     - 72.95
     - 0.053
     - 6.63
     - 329
     - 961
   * - slow_hot_low, sine
     - 19.17
     - 128.1
     - 79.58
     - 0.051
     - 7.79
     - 336
     - 1018
   * - slow_hot_low, 40 % to 60 %
     - 19.58 to 19.25
     - 125.4 to 127.7
     - 79.54 to 79.65
     - 0.052 to 0.054
     - 7.34 to 8.07
     - 346 to 333
     - 959 to 951
   * - fast_cold_high, sine
     - 18.51
     - 71.6
     - 65.95
     - 0.057
     - 4.89
     - 284
     - 1089
   * - fast_cold_high, 40 % to 60 %
     - 18.63 to 18.45
     - 70.9 to 71.7
     - 65.77 to 65.81
     - 0.059 to 0.060
     - 4.65 to 4.99
     - 293 to 288
     - 947 to 940
   * - slow_cold, sine
     - 11.28
     - 141.4
     - 79.35
     - 0.056
     - 5.20
     - 196
     - 816
   * - slow_cold, 40 % to 60 %
     - 11.14 to 10.71
     - 140.5 to 147.6
     - 77.93 to 78.70
     - 0.052 to 0.057
     - 4.86 to 5.36
     - 217 to 192
     - 760 to 754

Over 20 fixed-seed mismatch samples at typical with the sine clock, I0 has a mean of 19.95 mA and a sigma of 6.4 % (17.02 to 22.02 mA), and I0 t0 / VT a mean of 74.89 pF and a sigma of 6.5 % (67.90 to 85.65 pF). The rail's sigma is 1.6 %, and it accounts for most of I0's spread, since 1 % on the rail moves I0 by about 2.7 %. The signoff run's samples use the same seeds and give the same figures.

.. image:: spike_path.png
   :alt: simulated spikes at the four corners against the hyperbola the core was sized for

The plot shows the signoff run's spikes with the sine clock at the four corners against the spike the core was sized for (20 mA peak, t0 95 ps at 27 C). The simulated spike rises over about 60 ps and its top is rounded, so its raw peak at typical is 16.2 mA, and the hyperbola fitted from the peak to a tenth starts higher, at 20 mA, and follows the simulated decay from about 150 ps on. That decay, near the core's critical current, is what decides when the pulse ends. Whether the rounded top costs the core amplitude is for the generator's pulse testbench to show, with the real spike path driving the core.

Compared with ideal sources
---------------------------

A study of this circuit before it was built had ideal sources for the PTAT rail, the replica buffer and the bias currents. With every source made real and the arrays in place, the corners of the limits file keep I0 within 8 % and I0 t0 / VT within 11 % of the core's values, about what the study found.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Spike path
     - I0 over corners
     - I0 t0 / VT over corners
     - Duty, 40 % to 60 %
   * - study, ideal sources
     - 19.3 to 20.7 mA
     - 66.6 to 79.4 pF
     - under 0.3 %
   * - built, corners of the limits file
     - 18.45 to 20.01 mA
     - 65.77 to 79.65 pF
     - under 0.9 %
   * - built, slow and cold
     - 10.71 to 11.28 mA
     - 77.93 to 79.35 pF
     - 2.8 %

Slow and cold is the exception, and it misses the window's low end (16 mA) by about 30 %. There the driver's PMOS has 0.77 V of gate drive at slow MOS, the rest current is lowest (PTAT and the rppd's wcs corner), and the HBT's wcs corner compresses the peak. fast_cold_high, which is as cold, keeps 18.5 mA. Four changes were tried for slow and cold.

* A driver PMOS of 800 um gave 12.22 mA (the sizing run's driver table above), at the cost of about 0.5 mA more supply current.
* Decoupling of 300 pF in place of 100 pF on both regulators raised I0 by 20 to 25 % at typical and at slow and cold in short study runs on an earlier variant of the cell (a 4:32 delta-VBE cell, not committed). It is kept.
* A reference with a negative temperature coefficient, an ideal source at -0.3 % per kelvin in the same study, raised slow and cold by 23 % but lowered slow_hot_low by 15 %, which would move the miss to a corner of the limits file.

* The design review's finding 17 suggests a driver that shares charge from a capacitor precharged to RAIL (4 pF) through an NMOS switch driven from VREG. In study runs on a scratch copy of the cell at about the committed sizes, it raised slow and cold from 11.1 to 13.3 mA and fast_cold_high by 18 %, but lowered slow_hot_low from 18.9 to 13.2 mA, where the switch cannot pass a 1.19 V rail. Added beside the PMOS driver and switched a stage after it, it gained nothing at slow and cold. Neither is built.

The rows at slow and cold therefore stay pending with these figures (``pulsegen:spec:spike_peak_current/schematic``).

Power
-----

The cell draws 0.32 mA from VREG with the clock stopped and about 1.06 mA at 200 MHz with the sine clock (0.97 mA with a square clock) at typical. By estimate, the dynamic part is mostly the clock path's gate charge, with about 1 pC a cycle that the driver takes from RAIL for C1 and about 0.8 pC that the reset returns to N. The spike's own charge (6.4 pC, 1.29 mA at 200 MHz) and the rest current reach VREG through the core. With the core, the spike path therefore takes about 2.7 mA from VREG, against the 1.84 mA estimated before it was built, and the design review's finding 21 works through what this leaves of the power row.
