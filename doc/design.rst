Pulse generator: the oscillator core
====================================

The pulse generator follows the spike-switched cross-coupled LC oscillator of "A Low-Power SiGe Impulse Radio-UWB Transmitter with Biphase Modulation Function" (Section II). Each tail-current spike lets the pair's negative resistance overcome the tank loss for a fraction of a nanosecond, the tank rings near 6 GHz, and the quench resistor damps the ring once the spike has decayed. This release holds the core of it: the npn13G2 pair, the centre-tapped inductor, the tank and load-tap capacitors, the quench resistor and the base network. The spike path is described in its own document (``doc/spike_path.rst``), and phase control and the LDO come later.

This is the second core. The first one (80 um coil, 0.69 nH, quench share 0.5, Nx 7) met its own budgets, but driven by the spike it was sized for (16 mA peak, t0 80 ps) its 1 pF tank could not build the amplitude row's 200 mV before the spike fell below the critical current. Its extracted netlist gave 118, 59 and 200 mV at typical, slow_hot_low and fast_cold_high. The second core has a 160 um coil, less than half the tank capacitance (449.5 fF against 1.02 pF), a quench share of 0.70 and Nx 8, and it is sized against its own pulse testbench.

Unless the text names another run, the figures below come from the run of ``make`` at commit 204fbdf, which sized the committed core (``wellsizer size pulsegen``, then ``wellsizer views pulsegen``, the layout, the extraction and ``make bench``). The later commits change the layout script and the pending list but not the sizes. Figures on the extracted netlist come from ``signoff run signoff/pulsegen.toml`` at commit 1f75734, called the signoff run below.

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
     - far ends of the base resistors, later driven by phase control
   * - OUTP, OUTN
     - output
     - 50 ohm to ground each, through the load tap

The inductor (L1, inductor3) spans the collectors CP and CN, with its centre tap on VREG. Each collector drives the opposite base through a MIM capacitor (C3, C4), and each base is biased through a 1 kohm rppd resistor (R2, R3). The tank capacitor is split into two equal MIMs connected in opposite senses (C1, C2), so the bottom plates load both sides alike. The quench resistor (R1) sits across the tank. Each output is coupled through a series MIM (C5, C6) into a shunt MIM (C7, C8) and the 50 ohm load.

Inductor model
--------------

The kit ships no model for inductor3 and no field solver is installed, so wellsizer writes a lumped model (``blocks/pulsegen/pulsegen_core_inductor3.lib``). The inductance comes from the current-sheet expression for an octagonal spiral, with the coefficients 1.07, 2.29, 0 and 0.19 (Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", Section III). The capacitance between the ends is the overlap of the underpass with the turns it crosses. The two halves are coupled with k = 0.6, an assumption that sets only the common-mode inductance, and the differential inductance is exact by construction. Capacitance to the substrate is left to the extraction, so it is never counted twice.

The series resistance has two parts, each raised by the skin effect at the centre frequency and by aluminium's temperature coefficient (3.53e-3 per kelvin, as in the kit's parasitic resistor model). The turns are TopMetal2 of the kit's typical stack (11 mohm per square, 3 um thick), counted along the mean octagon. The PCell also draws two TopMetal1 leads from the pins to the outer turn and an underpass at each crossing, joined to the turns through TopVia2 arrays, and we count those from the kit's typical figures (TopMetal1 18 mohm per square and 2 um thick, 1.1 ohm per TopVia2). At 6 um width there are four arrays of nine vias.

.. list-table::
   :header-rows: 1

   * - Geometry (2 turns, 6 um wide, 2.1 um spacing)
     - Inductance
     - Turns at 6 GHz, 27 C
     - Leads, underpass and vias
     - Q at 6 GHz
   * - 160 um inner diameter (committed)
     - 1.565 nH
     - 5.84 ohm (skin factor 2.76)
     - 1.18 ohm
     - 8.41

The series resistance is 7.02 ohm in all. The leads and vias are the same for every diameter, so they weigh most on a small coil. At 140 um, the coil that the second core was first designed with, they take Q from 9.7 (turns alone) to 7.9. The inductor's loss across the tank is 2.02 mS, less than the load's 2.5 mS.

Sizing
------

wellsizer first characterises the kit's devices at the typical corner with two short ngspice runs. The first sweeps the fT of a single-emitter npn13G2 against current and measures two MIMs and two lengths of rppd at each width, which give the area and edge capacitance and the sheet and head resistance. The fT peaks at 344 GHz near 2.56 mA per emitter. The pair's Nx is the smallest that carries the pair current of the design file (20 mA, the whole peak of the spike the core is sized for in one device) at no more than that current per emitter, which gives Nx = 8. The second run biases an Nx = 8 device at half the tuning current of 3 mA and reads its base capacitance (47.2 fF) and its collector and feedback capacitances (22.9 fF and 14.9 fF) at 6 GHz. The sizes then follow from the design choices in ``blocks/pulsegen/design.tcl``.

The load tap is a two-capacitor L-section. The shunt capacitor across the 50 ohm load is set by its Q (1.0 at 6 GHz), and the series capacitor is then the one that makes the load look like 200 ohm in parallel with a capacitance, seen from the collector. The cross-coupling capacitor gives a coupling ratio k = (Ccc - Cbc) / (Ccc + Cb) of 0.8 onto the opposite base. The quench resistor takes 70 % of the tank's conductance, so its conductance is 7/3 of the sum of the load's, the inductor's and the base network's (2.5, 2.02 and 0.32 mS). The tank capacitor is what the inductor needs at 6 GHz less what the devices, the coupling capacitors (with their Miller factors) and the tap bring.

.. list-table::
   :header-rows: 1

   * - Device
     - Value
     - Drawn
   * - C1, C2 tank (each)
     - 114.7 fF
     - cap_cmim 8.69 x 8.69 um
   * - C3, C4 cross-coupling
     - 263.5 fF
     - cap_cmim 13.2 x 13.2 um
   * - C5, C6 tap series
     - 644.8 fF
     - cap_cmim 20.68 x 20.68 um
   * - C7, C8 tap shunt
     - 530.3 fF
     - cap_cmim 18.75 x 18.75 um
   * - R1 quench
     - 88.6 ohm
     - rppd 8 x 2.46 um
   * - R2, R3 base
     - 1.00 kohm
     - rppd 1 x 3.62 um
   * - Q1, Q2 pair
     - npn13G2
     - Nx = 8

The whole tank then holds 449.5 fF differential, for a resonance of 6.00 GHz. The coil's larger inductance leaves the tank capacitors at less than a third of the first core's, and about half of the tank is now the devices, the coupling capacitors and the tap.

Schematic
---------

``blocks/pulsegen/pulsegen_core.sch`` is the drawn template ``pulsegen_core_template.sch`` with its sizes filled in from ``pulsegen_core.sizes``. The coil sits on top with its centre tap up to VREG, and CP and CN run down either side. The tank capacitors and the quench resistor lie across CP and CN, the pair sits below with its emitters joined to TAIL, and the coupling capacitors cross over to the opposite bases. The taps hang off the sides to OUTP and OUTN. Each size in the template is a placeholder ``@{key}`` that names a key of the sizes file, and a key that the sizes file lacks stops the tool. Filled with the first core's sizes, the template gives the same devices, nets and values as the label-per-pin schematic that the first core was signed off with (test ``xschem-1.3``).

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
     - 2.665 mA
     - 197.6 mV
     - 373.6 mV
   * - slow_hot_low (wcs, 85 C)
     - 3.335 mA
     - 251.4 mV
     - 475.5 mV
   * - fast_cold_high (bcs, -40 C)
     - 2.013 mA
     - 145.1 mV
     - 274.1 mV

The held amplitude is at a constant tail current and is only an indication. The pulse amplitude comes from the pulse testbench below.

Budgets
-------

``wellsizer size pulsegen`` prints every budget with its margin, and stops without writing anything when one is missed. The budgets on the sizes come first.

.. list-table::
   :header-rows: 1

   * - Budget
     - Figure
     - Bound
     - Margin
   * - peak spike current against twice the critical current at slow_hot_low
     - 20 mA
     - at least 6.669 mA
     - 199.9 %
   * - peak spike current against Nx times the current of peak fT
     - 20 mA
     - at most 20.51 mA
     - 2.6 %
   * - quench conductance against the next largest tank loss (the load)
     - 11.29 mS
     - at least 2.5 mS
     - 351.5 %
   * - tank resonance against the centre_frequency row
     - 6.00 GHz
     - 5 to 7 GHz
     - 16.7 % to the upper bound
   * - base network settling to 98 % against half a clock period
     - 1.215 ns
     - at most 2.5 ns
     - 105.7 %

The pair's Nx is rounded up from the pair current at peak fT, so the second line keeps only 2.6 %, and a larger spike needs a larger Nx.

Pulse testbench
---------------

``blocks/pulsegen/pulsegen_core_tb_pulse.sch`` is written by ``wellsizer views`` from its template and netlisted to ``build/pulsegen/pulsegen_core_tb_pulse.spice``, a whole deck with a title line that runs on its own with ``ngspice -b`` (test ``views-3.2``). The sign-off command runs it as the bench ``core_pulse`` on the extracted netlist, and ``make bench`` runs it on the schematic at the typical corner.

.. list-table::
   :header-rows: 1

   * - Source
     - Drives
     - Value
   * - VSUP
     - VREG
     - 1.5 V at every corner
   * - BTAIL
     - TAIL
     - the stand-in spike below
   * - BBP, BBN
     - BIASP, BIASN
     - VREG plus and minus half the phase offset, which is 100 mV at 27 C and follows absolute temperature (78 mV at -40 C, 119 mV at 85 C)
   * - RLP, RLN
     - OUTP, OUTN
     - 50 ohm to ground

BTAIL is an ideal stand-in for the spike path, which is not built yet. It draws the rest current (0.3 mA) and, from each rising edge of the 200 MHz clock, adds I0 / (1 + t / t0), cut at the falling edge 2.5 ns later. I0 is 20 mA. The spike network's node capacitance is fixed, so a real spike path holds I0 t0 / VT (73.5 pF at the nominal shape) rather than t0, and the stand-in's t0 therefore follows absolute temperature from 95 ps at 27 C (73.8 ps at -40 C, 113.4 ps at 85 C). The core runs from the LDO's output, so VREG stays at 1.5 V while the corners change the input supply.

The stand-in is a behavioural source with exactly that shape. It has no output resistance, no headroom limit, no mismatch and no corner of its own, and the mirror's capacitance on TAIL is missing. Every figure that this testbench gives is therefore the core's and not the generator's. The specification's pulse rows stay pending until the generator is driven from CLK, and the core has its own rows with the same limits (``core_centre_frequency``, ``core_bandwidth_10db``, ``core_envelope_fwhm`` and ``core_amplitude``, on cell ``pulsegen_core``).

The deck simulates at a 1 ps step and writes the third clock period to ``pulse.txt`` from 9.9 ns to 14.9 ns, opened 100 ps before its rising edge so that the measurement sees the pulse start from rest. The file holds a header ``time vd``, 5,001 samples of the differential output and a trailer ``samples 5001``.

Measured figures
----------------

``wellsizer measure pulse DIR`` reads that file and prints four figures. The sign-off command runs it as the bench's post script, and the sizing run reads the same procedures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - fc_ghz
     - midpoint of the -10 dB band of the energy spectrum (the FCC definition)
   * - bw10_mhz
     - width of that band, the contiguous run of the energy spectrum at or above a tenth of its peak
   * - fwhm_ns
     - full width at half maximum of the envelope, the magnitude of the analytic signal, over the contiguous run around its maximum
   * - vpp_mv
     - maximum minus minimum of the differential output over the window

The energy spectrum is the squared magnitude of the window's FFT, zero padded to a power of two of at least 16,384 points and four times the window (32,768 points, or 30.5 MHz per bin, for 5,001 samples). The analytic signal comes from an FFT padded to twice the window, with the negative frequencies removed, so the wrap-around of the inverse transform lands in the padding. Both edges of each run are interpolated linearly between the samples either side of the threshold.

Because the transforms pad with zeros, the output must be at rest where the window opens and closes. The measurement refuses a window whose first or last sample reaches 10 % of the envelope's maximum, and a window with a sample at half the maximum or more within half a carrier period of its start or two carrier periods of its end. The analytic envelope droops toward a cut, so a pulse cut on a zero of its carrier would otherwise pass the end checks. A band that reaches 0 Hz or the Nyquist frequency, an envelope still above half at either end, a flat window and a file that is malformed or cut short are refused with the file named.

.. figure:: pulsegen_core_pulse.png
   :alt: The differential output and its envelope against time, and its energy spectrum with the -10 dB band and its centre

   The core's pulse at typical on the extracted netlist, from the signoff run at commit 1f75734, plotted by ``doc/plot_pulse.py``. TAIL is driven by the stand-in spike, so this is the core's pulse and not the generator's. The script's own reading of the file gives 5.76 GHz, 4608 MHz, 0.227 ns and 352.8 mV, the same as the sign-off command.

The pulse is short. On the extracted netlist at typical the envelope stays above half its maximum for 0.227 ns, about 1.3 carrier periods, and the -10 dB band runs from about 3.5 to 8.1 GHz. The cut of the spike at the falling clock edge kicks the tank once more, and in the same run that leaves a ring of 4.8 mV at 12.53 ns, about 2.4 % of the envelope's maximum and well inside the window.

Pulse budgets and the window
----------------------------

After the budgets on the sizes, the sizing run runs the pulse testbench on the schematic of the sized core at every corner, 30 runs in all. At each corner it runs t0 at 0.95, 1 and 1.05 of its nominal, each once as sized and once with the quench resistor tripled (88.6 to 265.8 ohm, drawn as the quench fault draws it). It then runs the nominal core at the four corners of the spike path's window, with I0 and I0 t0 / VT each 20 % high or low. The budgets are taken on the worst of the t0 runs, with a quench authority line for each corner.

.. list-table::
   :header-rows: 1

   * - Budget
     - Worst run
     - Figure
     - Bound
     - Margin
   * - least vpp against 1.2 times the amplitude row
     - fast_cold_high, t0 x0.95
     - 356.4 mV
     - at least 240 mV
     - 48.5 %
   * - greatest FWHM against 0.8 times the envelope_fwhm row
     - slow_hot_low, t0 x1.05
     - 0.234 ns
     - at most 0.4 ns
     - 70.9 %
   * - quench authority at typical
     - t0 x1.05
     - 1.616
     - at least 1.3
     - 24.3 %
   * - quench authority at slow_hot_low
     - t0 x0.95
     - 1.600
     - at least 1.3
     - 23.1 %
   * - quench authority at fast_cold_high
     - t0 x1.05
     - 1.619
     - at least 1.3
     - 24.6 %

The quench authority is the FWHM with the quench resistor tripled over the nominal FWHM at the same t0, and the least over t0 is taken at each corner. It is a property of the circuit, because a quench resistor that does not decide when the pulse ends is not doing its job. A ratio is used instead of the faulted FWHM against a fixed bound, because the envelope's ripple makes the FWHM jump by 20 to 50 ps between neighbouring designs (design review, finding 10), and a budget that stops the tool must not flip on such a step.

The window check then requires every pulse row to hold at each of the 12 window runs, and the sizing run writes nothing if one misses. In the committed run every row holds. The closest figures are these.

.. list-table::
   :header-rows: 1

   * - Row
     - Closest window run
     - Figure
     - Limit
   * - amplitude
     - slow_hot_low, I0 x0.8, I0 t0 / VT x0.8
     - 263.9 mV
     - at least 200 mV
   * - centre_frequency
     - fast_cold_high, I0 x1.2, I0 t0 / VT x0.8
     - 6.827 GHz
     - at most 7 GHz
   * - envelope_fwhm
     - slow_hot_low, I0 x0.8, I0 t0 / VT x1.2
     - 0.237 ns
     - at most 0.5 ns
   * - bandwidth_10db
     - slow_hot_low, I0 x1.2, I0 t0 / VT x1.2
     - 3655 MHz
     - at least 500 MHz

A strong, short spike raises fc at fast_cold_high, so fc there is only 2.5 % under the row's upper limit. Extraction moves the nominal fc at fast_cold_high down by 0.21 GHz (see the pulse figures below), so the extracted core should have more room there, but the window runs are made on the schematic only.

Pulse figures
-------------

The table gives the four figures at nominal t0, as sized and with the quench resistor tripled, on the schematic and on the extracted netlist. The schematic columns are the "t0 x1" and "quench" runs of the sizing run. The extracted columns are the signoff run, where the faulted core was redrawn and extracted from the patched sizes without sizing again. TAIL is driven by the stand-in spike in every column, so none of these is a figure of the generator.

.. list-table::
   :header-rows: 1

   * - Corner and figure
     - Limit
     - Schematic
     - Schematic, quench tripled
     - Extracted
     - Extracted, quench tripled
   * - typical fc
     - 5 to 7 GHz
     - 6.000 GHz
     - 6.031 GHz
     - 5.760 GHz
     - 5.767 GHz
   * - typical bw10
     - at least 500 MHz
     - 4586 MHz
     - 2349 MHz
     - 4608 MHz
     - 2345 MHz
   * - typical FWHM
     - at most 0.5 ns
     - 0.216 ns
     - 0.349 ns
     - 0.227 ns
     - 0.368 ns
   * - typical vpp
     - at least 200 mV
     - 383.3 mV
     - 632.6 mV
     - 352.8 mV
     - 591.5 mV
   * - slow_hot_low fc
     - 5 to 7 GHz
     - 5.674 GHz
     - 5.700 GHz
     - 5.420 GHz
     - 5.491 GHz
   * - slow_hot_low bw10
     - at least 500 MHz
     - 4162 MHz
     - 2267 MHz
     - 4282 MHz
     - 2302 MHz
   * - slow_hot_low FWHM
     - at most 0.5 ns
     - 0.234 ns
     - 0.374 ns
     - 0.247 ns
     - 0.392 ns
   * - slow_hot_low vpp
     - at least 200 mV
     - 382.5 mV
     - 622.8 mV
     - 343.6 mV
     - 580.6 mV
   * - fast_cold_high fc
     - 5 to 7 GHz
     - 6.416 GHz
     - 6.478 GHz
     - 6.203 GHz
     - 6.120 GHz
   * - fast_cold_high bw10
     - at least 500 MHz
     - 4828 MHz
     - 2580 MHz
     - 5176 MHz
     - 2502 MHz
   * - fast_cold_high FWHM
     - at most 0.5 ns
     - 0.200 ns
     - 0.324 ns
     - 0.210 ns
     - 0.344 ns
   * - fast_cold_high vpp
     - at least 200 mV
     - 364.7 mV
     - 616.6 mV
     - 340.5 mV
     - 577.4 mV

Extraction costs 0.21 to 0.25 GHz of fc, 0.010 to 0.013 ns of FWHM and 7 to 10 % of vpp. The sizing budgets keep their 20 % on the schematic figures for that reason, and the core's rows are held on the extracted ones. On the extracted netlist the quench fault lengthens the pulse 1.62, 1.59 and 1.63 times at typical, slow_hot_low and fast_cold_high.

Design iteration
----------------

The second core was first designed with a 140 um coil (1.34 nH), found by a study whose inductor model counted the turns alone. Once the model counted the leads, the underpass and the vias, Q at 140 um fell from 9.7 to 7.9, and that point at share 0.70 was refused by the window. At slow_hot_low with I0 and I0 t0 / VT both 20 % low it gave 196.5 mV against the amplitude row's 200 mV. Test ``pulsegen-4.3`` keeps that case. We keep the share of 0.70 and take the smallest coil tried that holds the window at it, 160 um (1.565 nH, Q 8.41). The 180 um coil (1.802 nH, Q 8.83) passes too. The share of 0.70 was chosen for its FWHM margin at the crossings. Over 32 crossings the extracted 140 um core kept 25 % on FWHM at that share, and only 14 % at share 0.65 with an 18 mA spike.

Each row below is one ``wellsizer size pulsegen -design`` run with one line of the design file changed, at commit 204fbdf's code. The 140 um run at share 0.70 is the run of test ``pulsegen-4.3``, and the committed row is the run of ``make`` above. Least vpp and greatest FWHM are over the nominal t0 runs, and the faulted FWHM is at nominal t0 at typical, slow_hot_low and fast_cold_high.

.. list-table::
   :header-rows: 1

   * - Coil, share
     - Least vpp
     - Greatest FWHM
     - Quench authority
     - FWHM, quench tripled
     - Outcome
   * - 140 um, 0.70
     - 305.5 mV
     - 0.240 ns
     - 1.589 to 1.637
     - 0.355, 0.381, 0.329 ns
     - refused by the window (196.5 mV)
   * - 140 um, 0.65
     - 364.1 mV
     - 0.335 ns
     - 1.442 to 1.627
     - 0.460, 0.489, 0.390 ns
     - passes, FWHM margin 19.5 %
   * - 140 um, 0.60
     - 409.1 mV
     - 0.354 ns
     - 1.415 to 1.420
     - 0.469, 0.499, 0.437 ns
     - passes, FWHM margin 13.1 %
   * - 160 um, 0.70 (committed)
     - 356.4 mV
     - 0.234 ns
     - 1.600 to 1.619
     - 0.349, 0.374, 0.324 ns
     - passes, FWHM margin 70.9 %
   * - 160 um, 0.65
     - 412.2 mV
     - 0.344 ns
     - 1.152 to 1.600
     - 0.362, 0.485, 0.333 ns
     - refused by the quench authority at slow_hot_low
   * - 160 um, 0.60
     - 463.6 mV
     - 0.354 ns
     - 1.263 to 1.399
     - 0.463, 0.493, 0.392 ns
     - refused by the quench authority at fast_cold_high
   * - 180 um, 0.70
     - 392.8 mV
     - 0.231 ns
     - 1.599 to 1.618
     - 0.344, 0.369, 0.320 ns
     - passes, FWHM margin 73.3 %

The refused shares at 160 um show how the envelope's ripple moves the ratio. At share 0.65 the nominal FWHM at slow_hot_low reads 0.335 to 0.344 ns over t0, while two of the same core's window runs there read 0.242 ns, so the FWHM at that corner sits on a step. With the faulted pulse at 0.386 ns (t0 x0.95) the ratio drops to 1.152. The committed core's FWHM stays between 0.19 and 0.24 ns in every nominal and window run.

Quench fault
------------

The sign-off command's ``[[fault]]`` entry ``quench_tripled`` patches the committed sizes with the quench resistor tripled (88.6 to 265.8 ohm, l 2.46 to 7.92 um), remakes the views, the layout and the extraction with ``make redraw`` without sizing again, and expects ``core_envelope_fwhm`` to fail. It does not. In the signoff run the faulted core's FWHM is 0.368, 0.392 and 0.344 ns at typical, slow_hot_low and fast_cold_high, under the row's 0.5 ns, although the fault lengthens the extracted pulse 1.59 to 1.63 times and halves bw10. The fault therefore stands open as ``pulsegen:faults:quench_tripled`` in ``signoff/pending``, and the signoff run ends with SIGNOFF OPEN.

The quench resistor does decide the pulse's end, as the authority budget shows. The fault escapes the row because the nominal pulse is short. At an authority of 1.6 the faulted FWHM passes 0.5 ns only when the nominal one is above about 0.31 ns. The variants above show the trade. At 140 um with shares 0.65 and 0.60 the nominal pulse lengthens to 0.34 and 0.35 ns at slow_hot_low, the authority at typical and slow_hot_low falls to 1.42 to 1.47, and the faulted FWHM on the schematic still reads only 0.489 and 0.499 ns. At 160 um the same shares are refused by the authority budget. The study that first found the 140 um coil, at share 0.65 with an ideal 18 mA spike, caught the fault at typical and slow_hot_low with a core whose pulse was longer (0.33 to 0.40 ns extracted).

A design with a longer pulse and less FWHM margin might catch the fault, but it is not taken. A design is never made weaker so that a fault gets caught (design review, finding 4). The fault stays as a ``[[fault]]`` entry, so a later core whose pulse lengthens is judged against it at once. The specification's own quench fault on ``envelope_fwhm`` comes with the generator's pulse bench (``wellsizer:fault:quench_generator``).

Checks against second simulations
---------------------------------

Each figure that wellsizer reports is compared once with a second simulation or an independent expression in ``make test``. The tests read the fresh sizing that ``make signoff`` writes into ``build/fresh`` and its run folders, so a change in the code shows at once and not through stale committed numbers, and the core is sized once in ``make test``. The sign-off run's ``[[rebuilt]]`` entries compare that fresh sizing and its views byte for byte with the committed files. The results in the last column come from the decks that the tests wrote, run again with ngspice on those sizes, and from the tests' expressions evaluated on the committed sizes. Each budget's figure and bound is also compared with a calculation written into the tests on a fixed sizes file (``tests/cases/pulsegen/budgets.sizes``), and ``tests/mutants/`` holds four deliberate bugs (settling divided by the base resistance, the least instead of the largest other tank loss, the fT sweep read one point off, the hot and cold corners' critical currents exchanged) that those tests must catch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Result
   * - inductance
     - modified Wheeler expression, octagonal K1 = 2.25, K2 = 3.55 (``inductor-1.1`` to ``inductor-1.5``)
     - 1.529 nH against 1.565 nH at 160 um (2.4 %) and 0.5 % apart at the first core's 80 um. The tests pass within 10 % and fail a wrong turn count or a factor of 2.
   * - leads, underpass and vias
     - two 45.1 um leads and a 24.37 um underpass, 19.09 squares of 18 mohm with a skin factor of 2.02, and four arrays of nine vias at 1.1 ohm (``inductor-2.4`` to ``inductor-2.7``)
     - 1.184 ohm in the model and in the worked value
   * - tank resonance
     - ngspice AC run of the xschem netlist of the core with the tail at 3 mA, peak of the differential impedance (``pulsegen-2.1``)
     - 6.14 GHz simulated against 6.00 GHz predicted (the test passes within 5 %)
   * - load tap
     - AC run of the tap alone at 6 GHz (``pulsegen-2.2``)
     - 199.9 ohm against 200 ohm designed
   * - inductor loss
     - AC run of the inductor model alone (``pulsegen-2.3``)
     - 1.99 mS against 2.02 mS
   * - held amplitude, load against tank
     - the tap's capacitive divider with the 50 ohm load at 6 GHz, 0.500 (``pulsegen-2.4``)
     - 0.529, 0.529 and 0.530 at the three corners (the test passes within 10 %)
   * - base network settling to 98 %
     - transient of the core with BIASP stepped by 30 mV and the tail at 0.3 mA (``pulsegen-2.5``)
     - 1.17 ns simulated against 1.215 ns predicted
   * - critical current
     - constant-tail transients of 30 ns at 1.05 and 0.95 times the critical current, at every corner, envelope between 1 and 2 ns against that between 28 and 29 ns (``pulsegen-3.1``, ``pulsegen-3.2``)
     - Above it the envelope grows from 6.8 to 72.7 mV (typical), 6.6 to 95.5 mV (slow_hot_low) and 8.0 to 55.0 mV (fast_cold_high). Below it the envelope falls from 1.18, 1.42 and 0.96 mV to under 0.1 nV.
   * - spiral capacitance to the substrate
     - the kit's Magic coefficients for TopMetal1 and TopMetal2 (area and fringe) on the drawn metal, with no shielding between turns (``extracted-3.1``)
     - 93.2 fF extracted against 110.2 fF on the layout of the signoff run (the test passes between 75 % and 100 %)
   * - pulse figures
     - a Gaussian pulse (6 GHz, sigma 0.125 ns) against its closed form (``pulse-1.1`` to ``pulse-1.9``)
     - fc, bw10 and FWHM within 2 %, fc within 0.1 % of the carrier, FWHM within 0.1 % of the closed form's half points, and the swing within 0.2 % of its crest to trough
   * - band edges
     - a side lobe 2 GHz above or below the main one, with the dip between them 0.3 dB either side of -10 dB (``pulse-2.1`` to ``pulse-2.4``)
     - the band spans both lobes only when the dip is above -10 dB, and each edge lies within 20 MHz of the closed form's
   * - envelope width
     - two humps 0.5 ns apart with the dip between them at 0.52 or 0.48 of the larger (``pulse-3.1`` to ``pulse-3.4``)
     - the width spans both humps only when the dip is above half, within 0.1 % of the closed form's
   * - refusals
     - cut pulses, a flat window, a band at 0 Hz and malformed files (``pulse-4.6``, ``pulse-4.8``, ``pulse-5.2`` to ``pulse-5.15``, ``pulse-6.1`` to ``pulse-6.7``, ``pulse-7.1`` to ``pulse-7.14``)
     - Each is refused with the file and the reason named. A pulse cut at the start on a zero of its carrier is refused (``pulse-7.13``), and one starting 80 ps into the window passes (``pulse-7.14``).
   * - vpp and FWHM of the typical run
     - the same deck read again by ngspice, vpp from ``meas`` and the envelope as the RMS over 83 ps, half a carrier period (``pulsegen-7.1``)
     - 383.3 mV against 383.3 mV (the test asks for 0.5 %), 0.223 ns against 0.216 ns (3.3 %, the test asks for 10 %)

The RMS over half a carrier period smooths the envelope over 83 ps, which widens a 0.22 ns pulse slightly, and the test's 10 % allows for that.

Layout
------

``blocks/pulsegen/pulsegen_core_layout.py`` draws the core with the kit's PCells (inductor3, npn13G2, cmim, rppd, ptap1) and routes it in the same script, with every placement computed from the sizes file. The inductor sits at the top, kept as its own PCell instance, with its pins on its bottom edge. Everything else hangs below it in a block mirrored about the inductor's axis. CP and CN run straight down from LA and LB as 6 um TopMetal1 trunks, and VREG runs down the axis on TopMetal2. The tank capacitors sit either side of the axis just under the pins, with the tap capacitors further out toward OUTP and OUTN. The quench resistor lies across the axis under them, the pair below it with its emitters joined on the axis, and the cross-coupling capacitors and base resistors below the pair. ptap1 rails and straps tie the substrate to VSS beside every device. Every port is labelled on metal in the top cell, and CP and CN are labelled on their trunks.

The script refuses, before it draws anything, every size that the kit's PCells cannot draw as asked: rppd width and length and the cmim sides outside the ranges of the kit's ``sg13g2_tech.json``, an Nx or a turn count that is not whole or out of range, a length off the 5 nm grid, and an inductor width, space or diameter off the inductor's 0.01 um grid or under its minimum. The rppd PCell draws a width or length under 0.5 um at 0.5 um without an error, and the inductor3 PCell widens a diameter under its least for the width, space and turns (58.82 um at 6 um, 2.1 um and two turns, from the kit's own function), so neither can be left to the PCell. After placing each rppd and cmim the script also compares the drawn body with the asked size.

The second core's tank MIMs are small (8.69 um), and the cmim PCell insets its top plate by up to 0.57 um depending on the side. The TopMetal1 bar between C5 and C1 therefore takes its height from both top plates, a trunk that passes closer than the TopMetal1 space to a capacitor of its own net is joined to it, and C5 moves out when small tank and tap capacitors would bring the OUTP landing within that space of the CP trunk. Tests ``layout-3.1`` to ``layout-3.5`` draw five sets of sizes (the committed ones, a 140 um coil, tank capacitors of 5 and 4.5 um, and a 15 um trace) and check TopMetal1 width and space on each.

.. list-table::
   :header-rows: 1

   * - Figure (signoff run)
     - Value
   * - cell
     - 248.24 x 311.83 um, 77,409 um2 (the inductor's cell alone is 248.24 um wide)
   * - signoff drc
     - no violation in the kit's KLayout deck (density and antenna rules are not run by the command)
   * - signoff lvs
     - 14 devices and 7 ports match, with the inductor extracted by the kit's KLayout deck

Extraction
----------

Magic cannot extract the inductor, so the core is signed off on its own extracted netlist (``build/pex/pulsegen_core.spice``, written by ``blocks/pulsegen/pulsegen_core_pex.tcl``, which runs the Magic procedures of ``pulsegen_core_magic.tcl``). Magic extracts the layout with the inductor's instance deleted and its three pins painted back, and the inductor is inserted there as the kit device inductor3, whose lumped model comes from ``spice.include``. The npn13G2 emitters, which Magic alone leaves unconnected, are joined to the Metal1 over each window and counted into Nx. Each device takes the name of the schematic device whose named nets it shares, so that testbenches can probe it. Every schematic device must find exactly one extracted device and every extracted device a name, and each w, l and Nx must equal the sizes file to half the kit's grid, so a resistor joined to an inner net or a device drawn from other sizes stops the extraction.

The spiral's capacitance to the substrate comes from a second Magic run of the inductor cell alone, cut where the centre tap meets the outer turn. That run reads only the spiral's metal and vias. The PCell covers the spiral with NoFill markers on every metal level, and Magic reads them as obstruction metal and takes them as a shield. On the first core's spiral that gave about a quarter of what the kit's own coefficients give for the drawn metal, so the markers are left out. The second core's spiral reads 93.25 fF (44.27 fF on the LA half, 46.68 fF on the LB half and 2.3 fF on the tap lead). Each half winding's share is split equally between its two ends, so CP gets 22.13 fF, CN 23.34 fF and VREG 47.77 fF. The 21.64 fF that Magic finds between the spiral's pieces is left out, because the model holds the capacitance between the ends.

Magic finds 138.8 fF of wiring in 50 capacitors, and the signoff run reports 232.1 fF of wiring on the extracted netlist with the spiral's share. The pulse figures above show what extraction costs.

Rules for the parts still to come
---------------------------------

These rules come from the reviews of the design as written before it was built (the design review, sections "Second review" and "Review of the second core") and bind the parts that are not built yet. Each stays on the pending list until its part is built and the case is run.

The spike path holds I0 and I0 t0 / VT each within 20 % of the nominal (20 mA, and t0 of 95 ps at 27 C following absolute temperature) at every corner and over 20 fixed-seed mismatch samples, because the core's rows were checked across that window and no wider. The spike path is now built to this rule (``doc/spike_path.rst``), and it holds the window at the corners of the limits file and over the samples but not at the project's slow and cold and fast and hot corners.

The generator's pulse bench also runs with the clock at 40 % and 60 % duty. It is built now, with the top cell (``doc/generator.rst``).

The specification's pulse rows are measured on the generator driven from CLK, never on the core with the stand-in spike. The specification's quench fault is judged there on ``envelope_fwhm``. Both are built now, on the top cell's schematic (``doc/generator.rst``).

The LDO is held to the 3 % band of VREG after the clock starts and after it stops, without the preload source, at every corner and with 100 and 250 pF of decoupling. Its loop and the decoupling capacitor are sized for this. An LDO start-up bench ramps VIN from zero, fast and slow, at every corner and at slow and cold, and VREG must settle within 3 % and never exceed 1.65 V.

power_mw adds the decoupling capacitor's net discharge over the averaging window (its capacitance times the fall of VREG, divided by the window's length) to the mean input current.

The crossings study runs the bpm bench with its mismatch samples at every crossing, including hot at 3.6 V, as well as the pulse bench.
