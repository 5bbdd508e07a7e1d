Pulse generator: the oscillator core
====================================

The pulse generator follows the spike-switched cross-coupled LC oscillator of "A Low-Power SiGe Impulse Radio-UWB Transmitter with Biphase Modulation Function" (Section II). Each tail-current spike lets the pair's negative resistance overcome the tank loss for a fraction of a nanosecond, the tank rings near 6 GHz, and the quench resistor damps the ring once the spike has decayed. This release holds the core of it: the npn13G2 pair, the centre-tapped inductor, the tank and load-tap capacitors, the quench resistor and the base network. The spike path is described in its own document (``doc/spike_path.rst``), the top cell that joins the two in ``doc/generator.rst``, and phase control and the LDO come later.

This is the third core. The first one (80 um coil, 0.69 nH, quench share 0.5) could not build the amplitude row's 200 mV from the spike it was sized for. The second (160 um coil of 6 um turns, load stepped up four times, quench share 0.70, 20 mA spike) met every row, but its tank's loaded Q was about 1.0, so the tank and not the quench resistor set the pulse's length. With the quench resistor tripled, the specification's fault, its extracted FWHM stayed at or below 0.393 ns and the FWHM row did not fail. The third core raises the Q of everything but the quench resistor: the load is stepped up seven times, the coil's turns are 10 um wide, and the quench resistor takes 65 % of the tank's conductance. The loaded Q is then about 2.0 and the quench resistor decides when the pulse ends. The same change lowers the critical current, so the spike is smaller (14 mA, 0.2 mA at rest) and is cut 1 ns after its edge, which lowers the draw from VREG.

Unless the text names another run, the figures below come from ``make signoff`` on the tree of commit 198f5f7: its fresh sizing (``wellsizer size pulsegen`` into ``build/fresh``, then the views, the layout and the extraction), called the sizing run below, and its ``signoff run signoff/pulsegen.toml``, called the signoff run below. The sizes, views and figures of that sizing are byte for byte the committed ones.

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

The series resistance has two parts, each raised by the skin effect at the centre frequency and by aluminium's temperature coefficient (3.53e-3 per kelvin, as in the kit's parasitic resistor model). The turns are TopMetal2 of the kit's typical stack (11 mohm per square, 3 um thick), counted along the mean octagon. The PCell also draws two TopMetal1 leads from the pins to the outer turn and an underpass at each crossing, joined to the turns through TopVia2 arrays, and we count those from the kit's typical figures (TopMetal1 18 mohm per square and 2 um thick, 1.1 ohm per TopVia2).

.. list-table::
   :header-rows: 1

   * - Geometry (2 turns, 2.1 um spacing, 160 um inner diameter)
     - Inductance
     - Turns at 6 GHz, 27 C
     - Leads, underpass and vias
     - Q at 6 GHz
   * - 10 um wide (committed)
     - 1.440 nH
     - 3.66 ohm (skin factor 2.76)
     - 0.70 ohm
     - 12.44
   * - 6 um wide (the second core)
     - 1.565 nH
     - 5.84 ohm (skin factor 2.76)
     - 1.18 ohm
     - 8.41

The series resistance is 4.36 ohm in all, and the inductor's loss across the tank is 1.48 mS. The kit's inductor3 PCell draws two turns at 6, 8 and 10 um cleanly at 160 um, and three turns at 10 um gave off-grid edges that the kit's DRC deck refuses (``wellsizer:kit:inductor3_turns`` in ``signoff/pending``), so 10 um at two turns is the widest coil this kit draws here.

Sizing
------

wellsizer first characterises the kit's devices at the typical corner with two short ngspice runs. The first sweeps the fT of a single-emitter npn13G2 against current and measures two MIMs and two lengths of rppd at each width, which give the area and edge capacitance and the sheet and head resistance. The fT peaks at 344 GHz near 2.56 mA per emitter. The pair's Nx is the smallest that carries the pair current of the design file (20 mA, the peak of the spike window's high edge with room to spare) at no more than that current per emitter, which gives Nx = 8. The second run biases an Nx = 8 device at half the tuning current of 3 mA and reads its base capacitance (47.2 fF) and its collector and feedback capacitances (22.9 fF and 14.9 fF) at 6 GHz. The sizes then follow from the design choices in ``blocks/pulsegen/design.tcl``.

The load tap is a two-capacitor L-section. The shunt capacitor across the 50 ohm load is set by its Q (1.0 at 6 GHz), and the series capacitor is then the one that makes the load look like 350 ohm in parallel with a capacitance, seen from the collector. The cross-coupling capacitor gives a coupling ratio k = (Ccc - Cbc) / (Ccc + Cb) of 0.8 onto the opposite base. The quench resistor takes 65 % of the tank's conductance, so its conductance is 13/7 of the sum of the load's, the inductor's and the base network's (1.43, 1.48 and 0.32 mS). The tank capacitor is what the inductor needs at 6 GHz less what the devices, the coupling capacitors (with their Miller factors) and the tap bring.

In Q terms, the tank without the quench resistor has Q_other = 1 / (omega L G_other) = 5.70, where G_other is the 3.23 mS above, and the loaded Q is (1 - 0.65) Q_other = 2.0. Tripling the quench resistor leaves a share of 0.38 and a Q of 3.5. The second core had Q_other of 3.5 and a loaded Q of 1.05.

.. list-table::
   :header-rows: 1

   * - Device
     - Value
     - Drawn
   * - C1, C2 tank (each)
     - 152.8 fF
     - cap_cmim 10.04 x 10.04 um
   * - C3, C4 cross-coupling
     - 263.5 fF
     - cap_cmim 13.2 x 13.2 um
   * - C5, C6 tap series
     - 407.1 fF
     - cap_cmim 16.42 x 16.42 um
   * - C7, C8 tap shunt
     - 530.3 fF
     - cap_cmim 18.75 x 18.75 um
   * - R1 quench
     - 166.8 ohm
     - rppd 8 x 4.87 um
   * - R2, R3 base
     - 1.00 kohm
     - rppd 1 x 3.62 um
   * - Q1, Q2 pair
     - npn13G2
     - Nx = 8

The whole tank then holds 488.6 fF differential, for a resonance of 6.00 GHz.

Schematic
---------

``blocks/pulsegen/pulsegen_core.sch`` is the drawn template ``pulsegen_core_template.sch`` with its sizes filled in from ``pulsegen_core.sizes``. The coil sits on top with its centre tap up to VREG, and CP and CN run down either side. The tank capacitors and the quench resistor lie across CP and CN, the pair sits below with its emitters joined to TAIL, and the coupling capacitors cross over to the opposite bases. The taps hang off the sides to OUTP and OUTN. Each size in the template is a placeholder ``@{key}`` that names a key of the sizes file, and a key that the sizes file lacks stops the tool. Filled with the first core's sizes, the template gives the same devices, nets and values as the label-per-pin schematic that the first core was signed off with (test ``xschem-1.3``).

Before ``wellsizer views`` writes a view it checks every size the views read. Each must be present and positive, drawable by the kit's PCells (the rppd and cmim ranges, the whole Nx of npn13G2 and the 5 nm grid, read from the kit's ``sg13g2_tech.json``) and consistent with the figures it was derived from: each MIM's capacitance from its sides, each resistor's value from its length, the inductance and series resistance from the coil's geometry, the resonance from the inductance and the tank capacitance, and Nx from the characterised device. A sizes file cut inside a value, a zero-width MIM or a missing key is refused with the key and the file named, and no view is touched.

Critical current
----------------

The closed form 4 VT / (k Rp) leaves out the npn13G2's emitter and base resistance, so wellsizer finds the critical current by constant-tail transients of the netlisted core on the kit's models. It runs them at each corner of the limits file and at the project's two further corners of ``signoff/pulsegen.toml``, slow_cold (ss, wcs, -40 C) and fast_hot (ff, bcs, 85 C), which the pulse runs below use too. Each run holds the tail current constant, kicks the tank with a 5 fC current pulse into OUTP, and compares the tank's envelope between 3 and 4 ns with that between 10 and 11 ns. A run whose late envelope is larger, or above 20 mV (far above anything the kick leaves), oscillates. Four rounds of four parallel runs narrow the bracket from 0.3 to 24 mA to one 0.7 % wide, whose geometric mean is reported. A last run at twice the critical current gives the amplitude the pair holds. Some tail currents need more than ngspice's default 100 iterations to find the operating point (0.86 mA at slow_hot_low with the load stepped up seven times), so the runs allow 500.

.. list-table::
   :header-rows: 1

   * - Corner
     - Critical current
     - Held at the load, 2 x critical
     - Held across the tank
   * - typical (tt, 27 C)
     - 1.369 mA
     - 132.8 mV
     - 338.1 mV
   * - slow_hot_low (wcs, 85 C)
     - 1.689 mA
     - 165.7 mV
     - 419.5 mV
   * - fast_cold_high (bcs, -40 C)
     - 1.041 mA
     - 98.1 mV
     - 251.5 mV
   * - slow_cold (wcs, -40 C)
     - 0.985 mA
     - 104.0 mV
     - 263.6 mV
   * - fast_hot (bcs, 85 C)
     - 1.750 mA
     - 156.7 mV
     - 401.5 mV

The critical currents are about half the second core's (2.01 to 3.33 mA), as the higher Q predicts. The held amplitude is at a constant tail current and is only an indication. The pulse amplitude comes from the pulse testbench below.

Budgets
-------

``wellsizer size pulsegen`` prints every budget with its margin, and stops without writing anything when one is missed. The budgets on the sizes come first.

.. list-table::
   :header-rows: 1

   * - Budget
     - Figure
     - Bound
     - Margin
   * - peak spike current against twice the greatest critical current (fast_hot)
     - 14 mA
     - at least 3.499 mA
     - 300.1 %
   * - peak spike current against Nx times the current of peak fT
     - 14 mA
     - at most 20.51 mA
     - 46.5 %
   * - rest current against a third of the least critical current (slow_cold)
     - 0.2 mA
     - at most 0.328 mA
     - 64.1 %
   * - tank Q without the quench resistor
     - 5.70
     - at least 5
     - 14.1 %
   * - quench resistor's share of the tank conductance
     - 0.650
     - at least 0.6
     - 8.3 %
   * - tank resonance against the centre_frequency row
     - 6.00 GHz
     - 5 to 7 GHz
     - 16.7 % to the upper bound
   * - base network settling to 98 % against half a clock period
     - 1.215 ns
     - at most 2.5 ns
     - 105.7 %

The Q and share lines carry the quench resistor's authority over the pulse's end into the sizes. The share is a design choice, so its margin is what the design file asks for. The rest current must stay under a third of the least critical current so that the core is quiet between pulses.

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

BTAIL is an ideal stand-in for the spike path. It draws the rest current (0.2 mA) and, from each rising edge of the 200 MHz clock, adds I0 / (1 + t / t0), cut 1 ns after the edge with a linear fall of 50 ps. I0 is 14 mA. The spike network's node capacitance is fixed, so a real spike path holds I0 t0 / VT (51.4 pF at the nominal shape) rather than t0, and the stand-in's t0 therefore follows absolute temperature from 95 ps at 27 C (73.8 ps at -40 C, 113.4 ps at 85 C). The charge of one spike is then I0 t0 ln(1 + T/t0) plus half the cut's height over the fall, 3.28 pC at 27 C. The cut is a design choice, placed after the faulted pulse's trailing half level (section "Pulse budgets and the window"). The spike path itself still cuts its spike at the falling clock edge, and its delayed reset comes with its redesign (``wellsizer:review:spike_cut``). The core runs from the LDO's output, so VREG stays at 1.5 V while the corners change the input supply.

The stand-in is a behavioural source with exactly that shape. It has no output resistance, no headroom limit, no mismatch and no corner of its own, and the mirror's capacitance on TAIL is missing. Every figure that this testbench gives is therefore the core's and not the generator's. The specification's pulse rows are measured on the generator's top cell driven from CLK (``doc/generator.rst``), and the core has its own rows with the same limits (``core_centre_frequency``, ``core_bandwidth_10db``, ``core_envelope_fwhm`` and ``core_amplitude``, on cell ``pulsegen_core``).

The deck simulates at a 1 ps step and writes the third clock period to ``pulse.txt`` from 9.9 ns to 14.9 ns, opened 100 ps before its rising edge so that the measurement sees the pulse start from rest. The file holds a header ``time vd ivreg``, 5,001 samples of the differential output and of the current that VREG delivers, and a trailer ``samples 5001``.

Measured figures
----------------

``wellsizer measure pulse DIR`` reads that file and prints six figures. The sign-off command runs it as the bench's post script, and the sizing run reads the same procedures.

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
   * - fwhm_end_ns
     - the envelope's trailing half-level crossing, counted from the window's first sample (the sizing subtracts the 100 ps lead to place it after the spike's edge)
   * - vreg_ma
     - mean of the current that VREG delivers over the window, one clock period, by the trapezoidal rule

The energy spectrum is the squared magnitude of the window's FFT, zero padded to a power of two of at least 16,384 points and four times the window (32,768 points, or 30.5 MHz per bin, for 5,001 samples). The analytic signal comes from an FFT padded to twice the window, with the negative frequencies removed, so the wrap-around of the inverse transform lands in the padding. Both edges of each run are interpolated linearly between the samples either side of the threshold.

Because the transforms pad with zeros, the output must be at rest where the window opens and closes. The measurement refuses a window whose first or last sample reaches 10 % of the envelope's maximum, and a window with a sample at half the maximum or more within half a carrier period of its start or two carrier periods of its end. The analytic envelope droops toward a cut, so a pulse cut on a zero of its carrier would otherwise pass the end checks. A band that reaches 0 Hz or the Nyquist frequency, an envelope still above half at either end, a flat window and a file that is malformed or cut short are refused with the file named.

Pulse budgets and the window
----------------------------

After the budgets on the sizes, the sizing run runs the pulse testbench on the schematic of the sized core at each of the five corners, 70 runs in all. At each corner it runs t0 at 0.95, 1 and 1.05 of its nominal and the four corners of the spike path's window, with I0 and I0 t0 / VT each 20 % high or low, each once as sized and once with the quench resistor tripled (166.8 to 500.4 ohm, drawn as the quench fault draws it). The pulse files are measured side by side, one tclsh each, because the transforms take about 3 s a file.

.. list-table::
   :header-rows: 1

   * - Budget
     - Worst run
     - Figure
     - Bound
     - Margin
   * - least vpp with the nominal spike against 1.2 times the amplitude row
     - slow_cold, t0 x0.95
     - 269.8 mV
     - at least 240 mV
     - 12.4 %
   * - greatest FWHM with the nominal spike against 0.8 times the envelope_fwhm row
     - slow_cold, t0 x1.05
     - 0.367 ns
     - at most 0.4 ns
     - 9.1 %
   * - greatest draw from VREG with the nominal spike
     - fast_hot, t0 x1.05
     - 0.954 mA
     - at most 1.1 mA
     - 15.3 %
   * - least faulted FWHM with the nominal spike, at the corner where it is longest
     - slow_cold, t0 x0.95
     - 0.651 ns
     - at least 0.55 ns
     - 18.4 %
   * - least faulted FWHM at a window edge, at that corner
     - slow_cold, I0 x1.2, I0 t0 / VT x0.8
     - 0.583 ns
     - at least 0.525 ns
     - 11.0 %
   * - latest faulted trailing half level after the spike's edge, against the cut
     - slow_hot_low, I0 x0.8, I0 t0 / VT x1.2
     - 0.781 ns
     - at most 1 ns
     - 28.1 %

The faulted FWHM is budgeted against the limit and not as a ratio to the nominal one. A ratio of 1.6 did not stop the second core, whose faulted pulse stayed under 0.5 ns. The 10 % above the limit covers the envelope's ripple, which moves the faulted FWHM by 20 to 50 ps between neighbouring designs, and the window edges keep 5 % because a real spike lies anywhere inside the window. The corner where the faulted pulse is longest is the one whose least faulted FWHM over t0 is greatest, because the fault is caught by the row failing at any one corner. The ratio is still printed at every corner with the faulted figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - FWHM, t0 x1
     - Faulted, t0 x1
     - Least ratio over t0
     - Least faulted at the window edges
     - Latest faulted end after the edge
     - Greatest draw
   * - typical
     - 0.337 ns
     - 0.613 ns
     - 1.81
     - 0.502 ns
     - 0.731 ns
     - 0.876 mA
   * - slow_hot_low
     - 0.365 ns
     - 0.650 ns
     - 1.77
     - 0.533 ns
     - 0.781 ns
     - 0.952 mA
   * - fast_cold_high
     - 0.313 ns
     - 0.535 ns
     - 1.68
     - 0.466 ns
     - 0.671 ns
     - 0.777 mA
   * - slow_cold
     - 0.366 ns
     - 0.655 ns
     - 1.78
     - 0.583 ns
     - 0.777 ns
     - 0.776 mA
   * - fast_hot
     - 0.307 ns
     - 0.571 ns
     - 1.84
     - 0.463 ns
     - 0.689 ns
     - 0.954 mA

With the nominal spike the faulted pulse is over the limit at every corner, 0.535 ns at the least (fast_cold_high, t0 x1, on the schematic). At the short window edge (I0 20 % high, I0 t0 / VT 20 % low) it is 0.502 ns at typical and under the limit at the fast corners (0.466 and 0.463 ns), so a real spike at that edge would hide the fault there. The budget holds the window edges at slow_cold, where the faulted pulse is longest.

The cut must come after the faulted pulse's trailing half level, or the cut and not the quench resistor ends the faulted pulse (design review, finding 28). The trailing crossing is measured in every faulted run, at every corner and window edge, and the latest must come before the cut. A cut that ends the pulse puts the crossing just after the cut, so it cannot pass this check. The draw from VREG is taken on the nominal spike, each run's mean over one clock period. At typical the tail's mean is the rest current and 3.28 pC a spike at 200 MHz, 0.856 mA from that expression, and the run at t0 x1 reads 0.856 mA. At fast_hot t0 is 113.4 ps, which puts 3.66 pC in a spike.

The window check then requires every pulse row to hold at each of the 20 nominal window runs, and the sizing run writes nothing if one misses. The window edges are held to the rows and not to the 0.8 budget, because the long edge can put the half level on a shoulder of the envelope (design review, finding 26). In the committed run every row holds. The closest figures are these.

.. list-table::
   :header-rows: 1

   * - Row
     - Closest window run
     - Figure
     - Limit
   * - amplitude
     - slow_hot_low, I0 x0.8, I0 t0 / VT x0.8
     - 201.9 mV
     - at least 200 mV
   * - envelope_fwhm
     - slow_cold, I0 x0.8, I0 t0 / VT x1.2
     - 0.463 ns
     - at most 0.5 ns
   * - centre_frequency
     - fast_cold_high, I0 x1.2, I0 t0 / VT x0.8
     - 6.525 GHz
     - at most 7 GHz
   * - bandwidth_10db
     - slow_cold, I0 x0.8, I0 t0 / VT x1.2
     - 2250 MHz
     - at least 500 MHz

The amplitude at the window's weak corner keeps only 1 %. The window runs are made on the schematic only, and extraction costs vpp (section "Pulse figures"), so a spike 20 % low in both I0 and I0 t0 / VT at slow_hot_low would leave the extracted core under the amplitude row. The core's rows hold the nominal spike, and the generator's rows the spike path's own, so this edge is what the spike path's window must keep away from. At slow_cold on the long edge the envelope's second lobe lifts the FWHM to 0.463 ns, against 0.366 ns with the nominal spike.

Pulse figures
-------------

The table gives the figures at nominal t0, as sized and with the quench resistor tripled, on the schematic and on the extracted netlist, at the five corners. The schematic columns are the "t0 x1" and "quench" runs of the sizing run. The extracted columns are the signoff run, where the faulted core was redrawn and extracted from the patched sizes without sizing again, and the draw is ``vreg_ma`` of the same runs read again with ``wellsizer measure pulse``. TAIL is driven by the stand-in spike in every column, so none of these is a figure of the generator.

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
     - 6.095 GHz
     - 6.051 GHz
     - 5.780 GHz
     - 5.793 GHz
   * - typical bw10
     - at least 500 MHz
     - 2858 MHz
     - 1628 MHz
     - 2965 MHz
     - 1637 MHz
   * - typical FWHM
     - at most 0.5 ns
     - 0.337 ns
     - 0.613 ns
     - 0.355 ns
     - 0.643 ns
   * - typical vpp
     - at least 200 mV
     - 292.8 mV
     - 428.2 mV
     - 267.1 mV
     - 396.4 mV
   * - typical draw from VREG
     - none of its own (the core's budget is 1.1 mA)
     - 0.856 mA
     - 0.856 mA
     - 0.856 mA
     - 0.856 mA
   * - slow_hot_low fc
     - 5 to 7 GHz
     - 5.727 GHz
     - 5.764 GHz
     - 5.476 GHz
     - 5.533 GHz
   * - slow_hot_low bw10
     - at least 500 MHz
     - 2749 MHz
     - 1638 MHz
     - 2745 MHz
     - 1619 MHz
   * - slow_hot_low FWHM
     - at most 0.5 ns
     - 0.365 ns
     - 0.650 ns
     - 0.384 ns
     - 0.674 ns
   * - slow_hot_low vpp
     - at least 200 mV
     - 286.5 mV
     - 419.6 mV
     - 255.5 mV
     - 385.2 mV
   * - slow_hot_low draw from VREG
     - none of its own (the core's budget is 1.1 mA)
     - 0.930 mA
     - 0.930 mA
     - 0.930 mA
     - 0.930 mA
   * - fast_cold_high fc
     - 5 to 7 GHz
     - 6.425 GHz
     - 6.426 GHz
     - 6.141 GHz
     - 6.086 GHz
   * - fast_cold_high bw10
     - at least 500 MHz
     - 3047 MHz
     - 1686 MHz
     - 3034 MHz
     - 1638 MHz
   * - fast_cold_high FWHM
     - at most 0.5 ns
     - 0.313 ns
     - 0.535 ns
     - 0.331 ns
     - 0.601 ns
   * - fast_cold_high vpp
     - at least 200 mV
     - 283.4 mV
     - 415.8 mV
     - 261.8 mV
     - 386.8 mV
   * - fast_cold_high draw from VREG
     - none of its own (the core's budget is 1.1 mA)
     - 0.759 mA
     - 0.759 mA
     - 0.759 mA
     - 0.759 mA
   * - slow_cold fc
     - 5 to 7 GHz
     - 5.829 GHz
     - 5.807 GHz
     - 5.560 GHz
     - 5.572 GHz
   * - slow_cold bw10
     - at least 500 MHz
     - 2494 MHz
     - 1515 MHz
     - 2483 MHz
     - 1482 MHz
   * - slow_cold FWHM
     - at most 0.5 ns
     - 0.366 ns
     - 0.655 ns
     - 0.385 ns
     - 0.690 ns
   * - slow_cold vpp
     - at least 200 mV
     - 276.0 mV
     - 388.6 mV
     - 256.1 mV
     - 363.0 mV
   * - slow_cold draw from VREG
     - none of its own (the core's budget is 1.1 mA)
     - 0.758 mA
     - 0.758 mA
     - 0.758 mA
     - 0.758 mA
   * - fast_hot fc
     - 5 to 7 GHz
     - 6.351 GHz
     - 6.371 GHz
     - 6.002 GHz
     - 6.032 GHz
   * - fast_hot bw10
     - at least 500 MHz
     - 3250 MHz
     - 1786 MHz
     - 3425 MHz
     - 1811 MHz
   * - fast_hot FWHM
     - at most 0.5 ns
     - 0.307 ns
     - 0.571 ns
     - 0.325 ns
     - 0.596 ns
   * - fast_hot vpp
     - at least 200 mV
     - 296.1 mV
     - 454.8 mV
     - 261.5 mV
     - 416.1 mV
   * - fast_hot draw from VREG
     - none of its own (the core's budget is 1.1 mA)
     - 0.932 mA
     - 0.932 mA
     - 0.932 mA
     - 0.932 mA

Extraction costs 0.25 to 0.35 GHz of fc, 0.018 to 0.019 ns of FWHM and 7 to 12 % of vpp, and it lengthens the faulted pulse by 0.024 to 0.066 ns (the most at fast_cold_high). The sizing budgets keep their margins on the schematic figures for that reason, and the core's rows are held on the extracted ones, where every row holds at every corner: FWHM at most 0.385 ns (slow_cold), vpp at least 255.5 mV (slow_hot_low), bw10 at least 2483 MHz and fc 5.476 to 6.141 GHz. The draw does not change with extraction to the microampere, because it is set by the stand-in's charge. On the extracted netlist the quench fault lengthens the pulse 1.81, 1.75, 1.82, 1.79 and 1.84 times at typical, slow_hot_low, fast_cold_high, slow_cold and fast_hot.

.. figure:: pulsegen_core_pulse.png
   :alt: The differential output and its envelope against time, and its energy spectrum with the -10 dB band and its centre

   The second core's pulse at typical on its extracted netlist, from the signoff run at commit 1f75734, plotted by ``doc/plot_pulse.py``. The third core's pulse is not plotted, because matplotlib is not installed where this release was built. TAIL is driven by the stand-in spike, so this is the core's pulse and not the generator's. The script's own reading of the file gives 5.76 GHz, 4608 MHz, 0.227 ns and 352.8 mV, the same as the sign-off command.

The third core's pulse is longer than the second's (0.355 ns against 0.227 ns at typical, extracted), and its band narrower (about 4.3 to 7.3 GHz at -10 dB against 3.5 to 8.1 GHz), because the tank's loaded Q is about twice as high.

Design iteration
----------------

Each row below is one ``wellsizer size pulsegen -cells pulsegen_core -design`` run on this release's code, with the named lines of the design file changed from the second core's (load stepped up 4 times, 6 um coil, share 0.70, 20 mA, 0.3 mA at rest). Every row keeps two turns at 2.1 um spacing and 160 um, Nx 8 and t0 of 95 ps, and cuts the stand-in 0.9 ns after its edge unless it says otherwise. The figures are on the schematic at the five corners: least vpp and greatest FWHM with the nominal spike, the greatest draw, the faulted FWHM at the longest corner with the nominal spike and at its window edges, and the latest faulted trailing half level after the edge. The budgets chose among them.

.. list-table::
   :header-rows: 1

   * - Load tap, coil width, share, I0, rest
     - Q without the quench resistor
     - vpp, FWHM
     - Draw
     - Faulted FWHM, nominal and edges
     - Outcome
   * - 6, 10 um, 0.65, 16 mA, 0.3 mA, cut at 1 ns
     - 5.31
     - 325.6 mV, 0.361 ns
     - 1.162 mA
     - 0.639, 0.532 ns
     - refused by the draw (fast_hot, t0 x1.05)
   * - 6, 10 um, 0.65, 14 mA, 0.3 mA
     - 5.31
     - 282.6 mV, 0.359 ns
     - 1.024 mA
     - 0.639, 0.531 ns
     - passes, 1.2 % on the window edges' fault budget
   * - 6, 10 um, 0.70, 14 mA, 0.3 mA
     - 5.31
     - 254.0 mV, 0.345 ns
     - 1.023 mA
     - 0.525, 0.510 ns
     - refused by both fault budgets (slow_cold)
   * - 8, 10 um, 0.65, 14 mA, 0.3 mA
     - 6.04
     - 264.0 mV, 0.468 ns
     - 1.024 mA
     - 0.681, 0.655 ns
     - refused by the FWHM budget (slow_cold, t0 x1.05, the second lobe) and the cut (0.910 ns)
   * - 6, 10 um, 0.65, 14 mA, 0.2 mA
     - 5.31
     - 279.0 mV, 0.358 ns
     - 0.924 mA
     - 0.627, 0.5245 ns
     - refused by the window edges' fault budget (slow_cold)
   * - 6, 8 um, 0.65, 14 mA, 0.2 mA
     - 4.84
     - not run
     - not run
     - not run
     - refused by the Q budget
   * - 8, 10 um, 0.70, 14 mA, 0.2 mA
     - 6.04
     - 237.4 mV, 0.357 ns
     - 0.924 mA
     - 0.643, 0.538 ns
     - refused by the vpp budget (slow_cold)
   * - 7, 10 um, 0.68, 14 mA, 0.2 mA
     - 5.70
     - 255.0 mV, 0.357 ns
     - 0.924 mA
     - 0.635, 0.531 ns
     - refused by the window (183.1 mV at slow_hot_low, I0 and I0 t0 / VT x0.8)
   * - 7, 10 um, 0.65, 14 mA, 0.2 mA
     - 5.70
     - 269.8 mV, 0.367 ns
     - 0.924 mA
     - 0.651, 0.583 ns
     - passes, 15.2 % on the cut
   * - 7, 10 um, 0.65, 14 mA, 0.2 mA, cut at 1 ns (committed)
     - 5.70
     - 269.8 mV, 0.367 ns
     - 0.954 mA
     - 0.651, 0.583 ns
     - passes, 28.1 % on the cut

The rest current matters to the fault, because 0.3 mA is a quarter to a half of the faulted core's critical current. Going from 0.3 to 0.2 mA at the load tap of 6 took the draw from 1.024 to 0.924 mA but the window edges' faulted FWHM from 0.531 to 0.5245 ns. A higher share lowers the faulted Q with the nominal one, (1 - s) Q_other / (1 - 2s/3), so 0.70 loses the fault at the tap of 6, and a higher Q_other (the tap of 8) wins it back but lengthens the nominal pulse until the second lobe of the envelope crosses half at slow_cold. The load tap of 7 at 0.65 is the one candidate with room on every budget. A first run at the tap of 7 with a 0.3 mA rest current stopped on an operating point that ngspice did not find at slow_hot_low, which the constant-tail runs now allow more iterations for, and it was not run again. The cut at 1 ns rather than 0.9 ns gives the spike path's MOS delay chain room over its corners at a cost of 30 uA of draw.

Quench fault
------------

The sign-off command's ``[[fault]]`` entry ``quench_tripled`` patches the committed sizes with the quench resistor tripled (166.8 to 500.4 ohm, l 4.87 to 15.15 um), remakes the views, the layout and the extraction with ``make redraw`` without sizing again, and expects ``core_envelope_fwhm`` to fail. In the signoff run it fails at all five corners: the faulted core's extracted FWHM is 0.643, 0.674, 0.601, 0.690 and 0.596 ns at typical, slow_hot_low, fast_cold_high, slow_cold and fast_hot, against the row's 0.5 ns, so the fault is caught.

The stand-in's spike is the nominal one in that run. A real spike can lie anywhere in the window, and at the short edge of the window the faulted pulse is shorter. The sizing budget therefore holds 0.525 ns at each window edge at the corner where the faulted pulse is longest (slow_cold, 0.583 ns at the least on the schematic), and it is not met at the fast corners (0.463 to 0.466 ns there). The second core's quench fault, with its loaded Q of about 1.0, stayed at or below 0.393 ns on its extracted netlist at every corner. The same patch planted on the generator's top cell, as the fault ``quench_generator``, is caught on its schematic too (``doc/generator.rst``).

The rest current matters to the faulted pulse, because the pair's gain at the rest current makes up part of the tank's loss once the quench resistor is tripled. In a study run of the committed core's faulted slow_cold runs with 0.13 mA at rest instead of 0.2 mA (0.65 of it, the spike path's ratio at slow_cold when it was sized for the second core, where it now gives 0.74 to 0.78), the faulted FWHM fell from 0.651 to 0.643 ns with the nominal spike and from 0.583 to 0.541 ns at the short window edge, still above the 0.55 and 0.525 ns budgets (design review, finding 42).

Draw and power
--------------

The core's draw from VREG with the stand-in spike is the tail's mean current, the rest current and one spike's charge at 200 MHz. On the extracted netlist it is 0.856, 0.930, 0.759, 0.758 and 0.932 mA at typical, slow_hot_low, fast_cold_high, slow_cold and fast_hot, against the second core's 1.556 mA at typical with a 20 mA spike cut at the falling clock edge. The budget of 1.1 mA leaves room for a spike at the window's high edge, which draws up to 1.079 mA (fast_hot, I0 and I0 t0 / VT both 20 % high, on the schematic).

The generator's estimate follows from the measured draws. The spike path's own circuits draw 0.703 mA at typical in its spike testbench, and phase control and the LDO are estimated at 0.13 and 0.08 mA. With the core's 0.856 mA that is about 1.77 mA from the 3.6 V input. The generator's pulse testbench measures 1.830 mA from VREG at typical and 2.308 mA at fast_hot, more than the sum, because the spike path still cuts its own spike at the falling clock edge (``doc/generator.rst``, section "Draw from VREG"). The spike path's and the generator's draws are third-period figures, taken while the spike path's rail and reset regulators still settle after the clock starts, and the settled draw is higher. With the settled draw and the 0.21 mA estimated for phase control and the LDO, the estimate at fast and hot is over the power row's 9.8 mW.

Checks against second simulations
---------------------------------

Each figure that wellsizer reports is compared once with a second simulation or an independent expression in ``make test``. The tests read the fresh sizing that ``make signoff`` writes into ``build/fresh`` and its run folders, so a change in the code shows at once and not through stale committed numbers, and the core is sized once in ``make test``. The sign-off run's ``[[rebuilt]]`` entries compare that fresh sizing and its views byte for byte with the committed files. The results in the last column come from the decks that the tests wrote, run again with ngspice on the fresh sizing of ``make signoff`` at commit 198f5f7 (byte for byte the committed sizes), and from the tests' expressions evaluated on those sizes. Each budget's figure and bound is also compared with a calculation written into the tests on a fixed sizes file (``tests/cases/pulsegen/budgets.sizes``), and ``tests/mutants/`` holds five deliberate bugs of the core's recipe (settling divided by the base resistance, the quench share taken against the largest other tank loss instead of their sum, the fT sweep read one point off, the hot and cold corners' critical currents exchanged, the faulted trailing half level taken from the window's start instead of the spike's edge) that those tests must catch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second calculation
     - Result
   * - inductance
     - modified Wheeler expression, octagonal K1 = 2.25, K2 = 3.55 (``inductor-1.1`` to ``inductor-1.5``)
     - 1.439 nH against 1.440 nH for the committed coil (0.04 %) and 0.5 % apart at the first core's 80 um. The tests pass within 10 % and fail a wrong turn count or a factor of 2.
   * - leads, underpass and vias
     - leads, underpass and via arrays worked from the geometry (``inductor-2.4`` to ``inductor-2.7``, which work the 6 um, 140 um coil, 1.184 ohm, and count 25 vias an array at 10 um)
     - for the committed coil, two 53.1 um leads and a 38.02 um underpass, 14.42 squares of 18 mohm with a skin factor of 2.02, and four arrays of 25 vias: 0.701 ohm worked against 0.701 ohm in the model
   * - tank resonance
     - ngspice AC run of the xschem netlist of the core with the tail at 3 mA, peak of the differential impedance (``pulsegen-2.1``)
     - 6.083 GHz simulated against 6.000 GHz predicted (the test passes within 5 %)
   * - load tap
     - AC run of the tap alone at 6 GHz (``pulsegen-2.2``)
     - 350.1 ohm against 350 ohm designed
   * - inductor loss
     - AC run of the inductor model alone (``pulsegen-2.3``)
     - 1.471 mS against 1.481 mS
   * - held amplitude, load against tank
     - the tap's capacitive divider with the 50 ohm load at 6 GHz, 0.378 (``pulsegen-2.4``)
     - 0.393, 0.395, 0.390, 0.395 and 0.390 at typical, slow_hot_low, fast_cold_high, slow_cold and fast_hot (the test passes within 10 %)
   * - base network settling to 98 %
     - transient of the core with BIASP stepped by 30 mV and the tail at 0.3 mA (``pulsegen-2.5``)
     - 1.172 ns simulated against 1.215 ns predicted
   * - critical current
     - constant-tail transients of 30 ns at 1.05 and 0.95 times the critical current, at every corner, envelope between 1 and 2 ns against that between 28 and 29 ns (``pulsegen-3.1``, ``pulsegen-3.2``)
     - Above it the envelope grows from about 3 mV to 66.5 mV (typical), 81.6 mV (slow_hot_low), 48.7 mV (fast_cold_high), 52.3 mV (slow_cold) and 77.9 mV (fast_hot). Below it the envelope falls from 0.91 to 1.22 mV to under 0.1 uV.
   * - spiral capacitance to the substrate
     - the kit's Magic coefficients for TopMetal1 and TopMetal2 (area and fringe) on the drawn metal, with no shielding between turns (``extracted-3.1``)
     - 118.7 fF extracted against 137.7 fF on the committed layout (the test passes between 75 % and 100 %)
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
     - 292.8 mV against 292.8 mV (the test asks for 0.5 %), 0.342 ns against 0.337 ns (1.5 %, the test asks for 10 %)
   * - draw from VREG of the typical run
     - the same deck with ngspice's ``meas tran avg`` of VSUP's current (``pulsegen-7.2``)
     - 0.8560 mA against 0.8560 mA (the test asks for 0.5 %)
   * - charge of the cut stand-in spike
     - the same deck with a 0 V source in series with BTAIL and ``meas tran integ``, less the rest current, against I0 t0 ln(1 + T/t0) plus half the cut's height over its fall (``pulsegen-7.3``)
     - 3.287 pC against 3.282 pC (0.15 %, the test asks for 1 %)

The RMS over half a carrier period smooths the envelope over 83 ps, which widens a 0.34 ns pulse slightly, and the test's 10 % allows for that. The trailing half level that the cut check reads is compared with the closed form of a Gaussian pulse (``pulse-1.11``, within 1 ps).

Layout
------

``blocks/pulsegen/pulsegen_core_layout.py`` draws the core with the kit's PCells (inductor3, npn13G2, cmim, rppd, ptap1) and routes it in the same script, with every placement computed from the sizes file. The inductor sits at the top, kept as its own PCell instance, with its pins on its bottom edge. Everything else hangs below it in a block mirrored about the inductor's axis. CP and CN run straight down from LA and LB as 6 um TopMetal1 trunks, and VREG runs down the axis on TopMetal2. The tank capacitors sit either side of the axis just under the pins, with the tap capacitors further out toward OUTP and OUTN. The quench resistor lies across the axis under them, the pair below it with its emitters joined on the axis, and the cross-coupling capacitors and base resistors below the pair. ptap1 rails and straps tie the substrate to VSS beside every device. Every port is labelled on metal in the top cell, and CP and CN are labelled on their trunks.

The script refuses, before it draws anything, every size that the kit's PCells cannot draw as asked: rppd width and length and the cmim sides outside the ranges of the kit's ``sg13g2_tech.json``, an Nx or a turn count that is not whole or out of range, a length off the 5 nm grid, and an inductor width, space or diameter off the inductor's 0.01 um grid or under its minimum. The rppd PCell draws a width or length under 0.5 um at 0.5 um without an error, and the inductor3 PCell widens a diameter under its least for the width, space and turns (58.82 um at 6 um, 2.1 um and two turns, from the kit's own function), so neither can be left to the PCell. After placing each rppd and cmim the script also compares the drawn body with the asked size.

The tank MIMs are small (10.04 um, and 8.69 um in the second core), and the cmim PCell insets its top plate by up to 0.57 um depending on the side. The TopMetal1 bar between C5 and C1 therefore takes its height from both top plates, a trunk that passes closer than the TopMetal1 space to a capacitor of its own net is joined to it, and C5 moves out when small tank and tap capacitors would bring the OUTP landing within that space of the CP trunk. Tests ``layout-3.1`` to ``layout-3.5`` draw five sets of sizes (the committed ones, a 140 um coil, tank capacitors of 5 and 4.5 um, and a 15 um trace) and check TopMetal1 width and space on each.

.. list-table::
   :header-rows: 1

   * - Figure (signoff run)
     - Value
   * - cell
     - 264.24 x 325.90 um, 86,116 um2 (the inductor's cell alone is 264.24 um wide)
   * - signoff drc
     - no violation in the kit's KLayout deck (density and antenna rules are not run by the command)
   * - signoff lvs
     - 14 devices and 7 ports match, with the inductor extracted by the kit's KLayout deck

Extraction
----------

Magic cannot extract the inductor, so the core is signed off on its own extracted netlist (``build/pex/pulsegen_core.spice``, written by ``blocks/pulsegen/pulsegen_core_pex.tcl``, which runs the Magic procedures of ``pulsegen_core_magic.tcl``). Magic extracts the layout with the inductor's instance deleted and its three pins painted back, and the inductor is inserted there as the kit device inductor3, whose lumped model comes from ``spice.include``. The npn13G2 emitters, which Magic alone leaves unconnected, are joined to the Metal1 over each window and counted into Nx. Each device takes the name of the schematic device whose named nets it shares, so that testbenches can probe it. Every schematic device must find exactly one extracted device and every extracted device a name, and each w, l and Nx must equal the sizes file to half the kit's grid, so a resistor joined to an inner net or a device drawn from other sizes stops the extraction.

The spiral's capacitance to the substrate comes from a second Magic run of the inductor cell alone, cut where the centre tap meets the outer turn. That run reads only the spiral's metal and vias. The PCell covers the spiral with NoFill markers on every metal level, and Magic reads them as obstruction metal and takes them as a shield. On the first core's spiral that gave about a quarter of what the kit's own coefficients give for the drawn metal, so the markers are left out. The committed spiral reads 118.7 fF (55.58 fF on the LA half, 60.25 fF on the LB half and 2.83 fF on the tap lead), more than the second core's 93.25 fF because its turns are 10 um wide. Each half winding's share is split equally between its two ends, so CP gets 27.79 fF, CN 30.12 fF and VREG 60.74 fF. The 27.17 fF that Magic finds between the spiral's pieces is left out, because the model holds the capacitance between the ends.

Magic finds 141.6 fF of wiring in 50 capacitors, and the signoff run reports 260.3 fF of wiring on the extracted netlist with the spiral's share. The pulse figures above show what extraction costs.

Rules for the parts still to come
---------------------------------

These rules come from the reviews of the design as written before it was built (the design review, sections "Second review" and "Review of the second core") and bind the parts that are not built yet. Each stays on the pending list until its part is built and the case is run.

The spike path holds I0 and I0 t0 / VT each within 20 % of the nominal (14 mA, and t0 of 95 ps at 27 C following absolute temperature) at every corner and over 20 fixed-seed mismatch samples, because the core's rows were checked across that window and no wider. The spike path is built to this rule (``doc/spike_path.rst``), and it holds the window at the corners of the limits file and over the samples but not at the project's slow and cold and fast and hot corners.

The spike is cut by a reset a fixed delay after its rising edge, 1 ns in the core's sizes, and that delay must stay after the faulted pulse's trailing half level (0.781 ns at the latest on the core's schematic) at every corner, including where fast MOS meets slow HBT. The spike path still cuts at the falling clock edge (``wellsizer:review:spike_cut``).

The generator's pulse bench also runs with the clock at 40 % and 60 % duty. It is built now, with the top cell (``doc/generator.rst``).

The specification's pulse rows are measured on the generator driven from CLK, never on the core with the stand-in spike. The specification's quench fault is judged there on ``envelope_fwhm``. Both are built now, on the top cell's schematic (``doc/generator.rst``).

The LDO is held to the 3 % band of VREG after the clock starts and after it stops, without the preload source, at every corner and with 100 and 250 pF of decoupling. Its loop and the decoupling capacitor are sized for this. An LDO start-up bench ramps VIN from zero, fast and slow, at every corner and at slow and cold, and VREG must settle within 3 % and never exceed 1.65 V.

power_mw adds the decoupling capacitor's net discharge over the averaging window (its capacitance times the fall of VREG, divided by the window's length) to the mean input current.

The crossings study runs the bpm bench with its mismatch samples at every crossing, including hot at 3.6 V, as well as the pulse bench.
