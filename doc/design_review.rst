Design review
=============

The design of the pulse generator was worked through twice, as written, before the parts it concerns were built. The first review ran short ngspice cases on the kit's models, and its findings were folded into the written design before any sizing. The second review was a reading of the written design and the specification, with nothing simulated. The first core, as it landed, was then tried as a new user would try it. When the design moved to a second core, a fresh review of the revised design gave findings 8 to 12, and building the second core turned up five more cases of its own. Findings 13 to 16 come from the review of the spike path and phase offset as designed, and findings 17 to 21 from a review of the spike path as first built. Findings 24 and 29 and cases 31 to 40 come from a second look at the sign-off flow and the tests after the spike path landed, findings 22, 23, 25 to 28 and 30 from runs of the joined generator and a review of the generator's pulse end and power, and findings 41 to 44 from the review of the redesigned core. Each finding is a row below, with the run or test that covers it in this project. A finding whose part is not built yet, or whose case still fails, names the row of ``signoff/pending`` that holds it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The critical current 4 VT / (k Rp) ignores the npn13G2's emitter and base resistance. On a 30 ohm tank the kit's models need about 7 mA to oscillate, and the 8 mA spike of the design as first written gave far less than the 200 mV amplitude row.
     - blocks the amplitude row
     - The load is coupled through a capacitive tap that steps 50 ohm up four times. wellsizer finds the critical current by constant-tail transients at every corner and refuses a peak spike current below twice the hot corner's critical current.
     - ``pulsegen-3.1`` and ``pulsegen-3.2`` (transients 5 % above and below the reported critical current), ``pulsegen-4.1`` and ``pulsegen-4.2`` (peak just below and just above twice the greatest critical current over the core's five corners). The core's amplitude row ``core_amplitude`` holds in the signoff run on the stand-in spike, and the specification's row is pending (``pulsegen:spec:amplitude``).
   * - 2
     - The power table counted the spike as a 0.3 ns rectangle, where the hyperbolic spike carries I0 t0 ln(1 + T/t0), 4.4 to 10 pC per pulse.
     - power margin and LDO load range
     - Power is budgeted from the integrated spike charge and then from the simulated average. The LDO is designed for 0.05 to 3 mA and 100 to 250 pF.
     - not built yet (``wellsizer:cell:spike_path``, ``wellsizer:cell:ldo``, ``pulsegen:spec:power``)
   * - 3
     - Making the phase-control mirrors equal by editing sizes changes nothing, because the mirrors are already equal.
     - the fault entry fails
     - The fault patches the steering so that both mirrors carry the same current whatever DATA is. It is caught through the mismatch samples.
     - not built yet (``wellsizer:fault:mirrors_equal``)
   * - 4
     - Tripling the quench resistor moved the FWHM from 0.28 to 0.37 ns with the direct-drive tank, which the 0.5 ns row cannot catch.
     - the fault entry fails
     - With the tap, the quench resistor is the largest loss across the tank. wellsizer checks this as a budget at every sizing run (11.29 mS against the load's 2.5 mS in the sizing run at commit 204fbdf).
     - the budget in ``wellsizer size pulsegen``. The core's fault is built and still not caught (below, "Found while building the second core", case 2, and ``pulsegen:faults:quench_tripled``), and the generator's is built and not caught either (``pulsegen:faults:quench_generator``, finding 22 below).
   * - 5
     - .noise at the critical current sees a lossless tank and returns nan.
     - the noise step breaks
     - .noise runs with the tail at its rest current, where the tank is damped.
     - not built yet (``wellsizer:cell:phase_control``)
   * - 6
     - The base network's time constant left out the coupling capacitor, so only part of the 30 mV offset remains at the clock edge.
     - polarity margin
     - 1 kohm base resistors, and the time constant counts the coupling capacitor and the base's own capacitance. wellsizer checks settling to 98 % within half a clock period as a budget.
     - the budget in ``wellsizer size pulsegen`` (1.215 ns against 2.5 ns in the sizing run at commit 204fbdf). The polarity row is pending (``pulsegen:spec:polarity``).
   * - 7
     - 52 transient runs at 2 minutes each fill the CI hour on two cores.
     - CI time-out
     - Benches start at the LDO's loaded operating point, and ngspice runs one thread.
     - CI's own time, once the benches exist

Second review
-------------

Every case below holds for the design as written before it was built. Each concerns a part that is not built yet, so none was simulated here. The rule each one sets is written into the design description ("Pulse generator: the oscillator core", section "Rules for the parts still to come"), and the case stays on the pending list until the part is built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The speed-up capacitor passes no net charge, so the charge of each spike must come back through the parallel resistor while CLK is low. Referred to the tail that is at most the rest current, about 1.7 pC in 2.5 ns against the 4.4 pC a spike needs, so only the first pulse is strong. A shunt resistor that closes the gap makes the peak follow the clock's duty.
     - blocks the amplitude row after the first pulses
     - The speed-up capacitor is reset to a defined voltage by a switch in every low phase, the spike is sized from that charge, and the pulse bench also runs at 40 % and 60 % duty.
     - the spike rows at 40 % and 60 % duty (I0 within 0.9 % of 50 % at the corners of the limits file), and the generator's pulse testbench at 40 % and 60 % duty, where the project's rows ``centre_frequency_duty``, ``bandwidth_10db_duty``, ``envelope_fwhm_duty`` and ``amplitude_duty`` hold on the top cell's schematic at every corner but slow_cold in the signoff run of ``doc/generator.rst``. There the amplitude misses at both duties (138.6 and 132.2 mV at 40 % and 60 %), as it does with the sine clock, and is pending (``amplitude_duty/schematic``). All four stay pending for the missing layout
   * - 2
     - When the clock starts, the generator's load steps from 0.05 mA to about 1.1 mA, and VREG leaves its 3 % band within about 6 ns, long before a capless LDO responds. When the clock stops, the surplus current lifts VREG past 1.65 V. No listed figure covers either, and the benches preload the LDO.
     - thin-oxide overstress and lost pulses
     - LDO figures for the lowest and highest VREG after clock start and clock stop, without the preload source, at every corner, held to the 3 % band, with the loop and decoupling sized for them.
     - not built yet (``wellsizer:review:clock_step``)
   * - 3
     - power_mw averages the input current over 20 ns of a 40 ns run, so it reads the preload source while the decoupling capacitor supplies the difference. A generator that really draws 10.7 mW reads about 9.4 mW and passes.
     - a power miss reads as a pass
     - power_mw adds the decoupling capacitor's net discharge, its capacitance times the fall of VREG over the window divided by the window's length, to the mean input current.
     - not built yet (``wellsizer:review:power_droop``)
   * - 4
     - No bench ramps the supply, so a reference that stays off at one corner, or a VREG that overshoots 1.65 V at power-up, meets every row.
     - thin-oxide overstress and a dead part
     - An LDO start-up bench ramps VIN from zero, fast and slow, at every corner and at slow and cold, and requires VREG to settle within 3 % and never exceed 1.65 V.
     - not built yet (``wellsizer:review:power_up``)
   * - 5
     - The crossings study runs only the pulse bench, which gives neither corr nor power_mw, so a crossing of low base resistance and low steering current (about -0.89 expected against the -0.9 bound) and hot at 3.6 V go unseen.
     - a polarity or power miss at a crossing goes unseen
     - The bpm bench, with its mismatch samples, runs at every crossing too, including hot at 3.6 V, and a miss is treated as in the pulse bench.
     - not built yet (``wellsizer:review:crossings_bpm``)

Review of the landed core
-------------------------

The first core, as it landed, was tried as a new user would try it. Every case below failed on that code and is now a test in ``make test``. The last two were found while the others were repaired.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - ``wellsizer views`` with a sizes file cut inside a value (``base_res_l 3.6``) or holding ``tank_cap_w 0`` exited 0 and wrote a schematic with a 3.6 m resistor or a zero-width MIM. With PDK_ROOT unset it wrote the views before it failed, and a missing key gave a raw Tcl trace.
     - a damaged view is written without a word
     - views reads every size it needs and checks that each is present, positive, drawable by the kit's PCells and consistent with the figures it was derived from. Only then does it netlist the schematics in a run folder and write each file through a temporary file and a rename.
     - ``views-1.1`` to ``views-1.15``, ``views-2.1`` to ``views-2.7``
   * - 2
     - Two sizing runs that shared the work folder both exited 0, and the first run's critical currents came from the second run's core.
     - wrong sizes written as good
     - Every run works in a new folder of its own, claimed with an exclusive temporary file.
     - ``pulsegen-5.1``
   * - 3
     - The layout script drew a quench resistor of l = 0.1 um or w = 0.1 um as the kit's 0.5 um, or joined it to an inner net, and the extraction accepted it.
     - a layout that does not match its sizes
     - The layout refuses every size the kit cannot draw as asked, and the extraction compares every device's w, l, Nx and nets with the sizes file and the schematic.
     - ``layout-2.1`` to ``layout-2.6``, ``extracted-4.1`` to ``extracted-4.6``
   * - 4
     - The settling budget computed with the base resistance divided instead of multiplied, the loss budget taking the least of the other losses, and the fT sweep read one point off all passed ``make`` and the whole suite.
     - a wrong budget reads as met
     - Each budget's figure and bound is tested against a hand calculation on a fixed sizes file, the loss budget with its largest loss first, in the middle and last, and the fT peak on synthetic sweeps. The three bugs are kept as patches that a test applies to a copy. The third core's sizes drop the loss budget for the quench resistor's share of the tank conductance, and its mutant takes the share against the largest other loss instead of their sum.
     - ``budgets-1.1`` to ``budgets-3.8``, ``mutants-1.1`` to ``mutants-1.3``
   * - 5
     - Only the typical corner's critical current had a second simulation, and the tests compared with the committed sizes. A bug that exchanged the hot and cold corners' results passed the whole suite.
     - a wrong hot-corner figure goes unseen
     - The tests size afresh and run the 1.05 and 0.95 transients at every corner of the limits file. Since finding 24 the fresh sizing is the one ``make signoff`` writes into ``build/fresh``, and ``[[rebuilt]]`` compares it with the committed sizes.
     - ``[[rebuilt]]`` on ``pulsegen_core.sizes`` in the signoff run, ``pulsegen-3.1``, ``pulsegen-3.2``, ``mutants-1.4``
   * - 6
     - ``while 1 {}`` in the design file hung the tool, NaN and Inf passed the design check, a missing ngspice was reported as "child process exited abnormally", and a missing limits row was found after 53 decks.
     - a hang, a silent nonsense value, an unclear error
     - The design file is read as ``set NAME NUMBER`` lines and never run, because a loop with an empty body never reaches an interpreter's command limit. Numbers must be plain finite decimals. ngspice, xschem, the kit and every limits row are found before the first deck.
     - ``design-1.7`` to ``design-1.12``, ``pulsegen-6.1``, ``pulsegen-6.2``
   * - 7
     - The kit's inductor3 PCell widens a diameter under its least for the width, space and turns without an error, while its label keeps the asked value, so neither the layout nor the extraction saw it.
     - a coil other than the sized one
     - The layout takes the least diameter from the kit's own function and refuses a smaller one.
     - ``layout-2.7`` to ``layout-2.9``
   * - 8
     - A test file that stopped with an error was counted as passed by ``wellsizer/tests/all.tcl``.
     - a broken test reads as a pass
     - all.tcl counts such a file as a failure and fails the run.
     - ``runner-1.1`` to ``runner-1.4``

Review of the second core
-------------------------

After the first core missed the pulse rows with the spike it was sized for (16 mA peak, t0 80 ps), the design moved to a second core (a larger coil, a larger quench share, Nx 8 and a stronger spike). The revised design, as written before it was built, was given, with the requirements alone, to one fresh reviewer, who worked cases through it on paper and with short runs on a stand-in core built from its numbers. The findings keep that review's numbers 8 to 12, and the figures in the failing cases are that review's. Each row was compared with the code as committed. Finding 9 concerns the LDO and stays open with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 8
     - The spike network's node capacitance is fixed, so I0 t0 = C VT grows with absolute temperature, and with I0 held t0 runs from about 74 ps at -40 C to 113 ps at 85 C. Budgets set on one nominal shape would hold the core to a spike that no real spike path gives at hot or cold, and a check of the spike path against that shape would stop every real one.
     - margins set on an unreachable spike
     - The stand-in spike of the core's pulse testbench takes its t0 from the corner's absolute temperature with I0 held (``tau`` and ``ptat`` in the testbench's NGSPICE block), and the pulse budgets take the worst of t0 at 0.95, 1 and 1.05 of nominal at every corner. The core is also run at the four corners of the spike path's window, with I0 and I0 t0 / VT each 20 % high or low, and every pulse row must hold there. The spike path's own check on a fixed-capacitance spike fitted at -40 C and 85 C comes with the spike path.
     - the pulse runs of ``wellsizer size pulsegen``, with ``pulse_budgets-1.1`` to ``pulse_budgets-7.4`` on synthetic run records and ``pulsegen-4.3`` through the whole command. The spike path's check is pending (``wellsizer:cell:spike_path``).
   * - 9
     - Starting the clock steps the load on VREG from about 0.07 mA to 1.65 mA, and 200 pF of decoupling loses about 40 mV a clock period until a capless loop answers, so VREG leaves its 3 % band. No bench sees it, because the benches start near the operating point.
     - VREG leaves its band, pulses are lost
     - A clock start and stop testbench for the LDO, with VREG's lowest and highest value as rows at every corner and at 100 and 250 pF. The LDO's topology is chosen against it.
     - not built yet (``wellsizer:cell:ldo``, ``wellsizer:review:clock_step``)
   * - 10
     - A quench budget written as the faulted FWHM against a fixed bound sits inside the 20 to 50 ps steps that the envelope's ripple makes between neighbouring designs, so a model update could stop CI.
     - CI stops on a step of the measurement
     - The second core held the quench authority as a ratio, the FWHM with the quench resistor tripled over the nominal FWHM at the same t0, at least 1.3 at every corner. That ratio was met while the fault went uncaught (finding 22), so the third core budgets the faulted FWHM against the limit after all, with 10 % above it for the ripple's steps and 5 % at the window's edges. The ratio is still printed at every corner and kept in the sizes, and is no longer a gate.
     - ``pulse_budgets-5.1`` to ``5.13`` for the faulted FWHM, ``pulse_budgets-7.1`` to ``7.4`` for the printed ratio (taken at the same t0, and a missing nominal run stops it)
   * - 11
     - Pulse rows measured on the core with an ideal spike would be recorded as the generator's, so a later miss by the real spike path would read as a regression and another circuit's figure would be claimed for the generator.
     - a false claim of a met row
     - The core has its own testbench (``core_pulse``) and rows (``core_centre_frequency``, ``core_bandwidth_10db``, ``core_envelope_fwhm``, ``core_amplitude``, cell ``pulsegen_core``) with the specification's limits. The specification's pulse rows stay pending until the generator is driven from CLK, and the core's quench fault is judged on the core's own FWHM row.
     - the signoff run at commit 1f75734, where the core's four rows hold on the extracted netlist and the specification's pulse rows are pending (``pulsegen:spec:centre_frequency`` and the three beside it)
   * - 12
     - Stale numbers in the written design, namely the fall of the critical current with the larger coil, the base capacitance, the share of the pulse charge drawn in the first half nanosecond and the charge per spike at 40 % and 60 % duty.
     - low
     - Corrected in the written design. Nothing in the project reads them, and the critical currents in the design description come from the sizing run.
     - none

Found while building the second core
------------------------------------

Each case below failed on the way to the committed second core. The first two concern the design, the others the measurement, the layout and a test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The second core's first point (140 um coil, share 0.70) came from an inductor model that counted the turns alone. The PCell's TopMetal1 leads, its underpass and four TopVia2 arrays of nine vias add 1.18 ohm, which takes Q at 140 um from 9.7 to 7.9 in the model. The sizing run then gave 196.5 mV at slow_hot_low at the window's low corner (I0 and I0 t0 / VT both 20 % low), under the amplitude row's 200 mV.
     - blocks the amplitude row at the edge of the spike path's window
     - The model counts the leads, underpass and vias from the kit's typical figures (TopMetal1 18 mohm per square and 2 um thick, 1.1 ohm per TopVia2). The coil grows to 160 um (1.565 nH, Q 8.41), whose least vpp across the window is 263.9 mV.
     - ``inductor-2.4`` to ``inductor-2.7``; ``pulsegen-4.3`` keeps a design refused by the window through the whole command, now the third core at a share of 0.68
   * - 2
     - With the quench resistor tripled (88.6 to 265.8 ohm) and the core redrawn and extracted, the FWHM is 0.368, 0.392 and 0.344 ns at typical, slow_hot_low and fast_cold_high, under the 0.5 ns of ``core_envelope_fwhm``, so the ``[[fault]]`` entry ``quench_tripled`` is not caught. The fault still lengthens the extracted pulse 1.59 to 1.63 times.
     - a fault entry fails
     - None. At 160 um the shares 0.65 and 0.60 are refused by the quench-authority budget. At 140 um they lengthen the nominal pulse to 0.34 and 0.35 ns and keep only 19.5 % and 13.1 % on FWHM, and the faulted FWHM on the schematic still reads 0.489 and 0.499 ns. A design is never made weaker so that a fault gets caught, so the miss is listed.
     - the signoff run at commit 1f75734 (faults open); closed by the third core, whose fault is caught (findings 22 and 41 to 44)
   * - 3
     - The analytic envelope droops toward a cut, so a pulse cut at the window's start on a zero of its carrier passed the measurement's end checks, and its figures were taken from a part of the pulse.
     - a cut pulse measured as whole
     - The pulse testbench opens its window 100 ps before the clock edge, and the measurement refuses a sample at half the envelope's maximum or more within half a carrier period of the start (two carrier periods at the end).
     - ``pulse-7.13`` (a pulse cut at the start on a zero of its carrier is refused), ``pulse-7.14`` (a pulse starting 80 ps into the window passes)
   * - 4
     - The layout's TopMetal1 bar between C5 and C1 stood proud of the smaller tank MIM's top plate and made a 0.29 um notch against the CP trunk, which the sign-off command's DRC refused (TM1.b).
     - DRC fails
     - The layout script takes the bar's height from both top plates, joins a trunk to a capacitor of its own net where the gap is under the TopMetal1 space, and moves C5 out when small tank and tap capacitors would bring the OUTP landing too close to the trunk.
     - ``layout-3.1`` to ``layout-3.5`` (TopMetal1 width and space on five sets of sizes), and the signoff run's DRC at commit 1f75734
   * - 5
     - The critical-current test read its early envelope at 5 to 6 ns. The second core's faster tank had already reached its held amplitude there at 5 % above the critical current, so the test could not see the growth it checks.
     - a correct core fails its test
     - The test reads the early envelope at 1 to 2 ns, just after the kick.
     - ``pulsegen-3.1``

Review of the spike path and the phase offset
---------------------------------------------

Two studies changed the design after the second core: the spike path at transistor level (the obvious circuit's peak follows exp(step / n VT), so the driver moved to a PTAT rail with a replica reset and a reference bias) and the polarity row over the kit's mismatch (the offset grew to 100 mV). The revised design, as written before the spike path was built, was given, with the requirements alone, to one fresh reviewer, whose findings keep that review's numbers 13 to 16. The spike path is now built, so findings 13 and 14 are covered by its runs here. Findings 15 and 16 concern parts still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 13
     - The kit gives every npn13G2 instance its own 10 % area spread whatever its Nx, and the spike path as first designed rested on three single instances (replica, diode, tail). Over 100 seeds at typical the reviewer saw I0 spread 8.4 % and I0 t0 / VT 12.2 %, and a single 1:8 delta-VBE cell 5.2 %.
     - the pulse rows fail on a fraction of dies
     - The diode (4), the replica (4) and the tail (32) are arrays of Nx 1 instances, drawn as vectored instances so that each unit is its own instance, and the delta-VBE cell is 8 against 128. Over 20 fixed-seed samples at typical, I0 spreads 6.4 % (17.02 to 22.02 mA) and I0 t0 / VT 6.5 % (67.90 to 85.65 pF), inside the 20 % window.
     - the sizing run's sample budgets (``pulsegen_spike-1.5`` for the check), and the rows ``spike_peak_current_samples`` and ``spike_tail_capacitance_samples`` (samples = 20) in the signoff run
   * - 14
     - The PTAT rail gives the driver's last stage 0.78 V of gate drive at -40 C, and at slow MOS an inverter sized at typical lost 14 % of I0. CI's corners pair fast with cold, so no run saw it.
     - takes the window's low side
     - The driver is sized at slow and cold with VREG at 1.455 V (the smallest of 200, 400 and 800 um where doubling gains under 10 % of I0), its n-well sits on the rail, and slow and cold is a corner of the spike testbench and of ``signoff/pulsegen.toml``. At slow and cold I0 is still 10.7 to 11.3 mA, about 30 % under the window.
     - the spike testbench at slow_cold in the sizing run and the signoff run, held open by ``pulsegen:spec:spike_peak_current``
   * - 15
     - The LDO's load model predates the revision: the generator draws about 0.5 mA with the clock stopped and 2.0 mA running, and a bleeder drawing the whole running current would over-draw.
     - VREG leaves its band at clock stop
     - The spike path's own figures are now known: 0.32 mA stopped and 1.06 mA running at typical, besides the spike's 6.4 pC and the 0.33 mA rest current through the core. The LDO is designed for that load when it is built.
     - not built yet (``wellsizer:cell:ldo``, ``wellsizer:review:clock_step``)
   * - 16
     - A fixed 90 mV offset had no margin over the largest multiplier seen, and the rppd corner takes a fixed current's offset to 81 mV.
     - the sizing check fails at res_bcs
     - The steering current is a delta-VBE voltage across an rppd matched to the base resistors, so the offset tracks the resistor corner and the pair's own PTAT offset.
     - not built yet (``wellsizer:cell:phase_control``)

Review of the spike path as built
---------------------------------

Before the spike path was committed, its design as written and a short account of the circuit as first built (figures of first trial sizes) were given, with the requirements alone, to one fresh reviewer, who worked cases on the kit's models with stand-in circuits of its own sizes. The findings continue the numbering. Each was compared with the committed cell.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 17
     - The driver's PMOS has VSG equal to the rail, 0.777 V at -40 C. In the reviewer's stand-in, with its own sizes, the driver output did not rise at slow and cold and rose in 720 ps at fast_cold_high.
     - blocks the spike at the cold corners
     - In part. The committed driver has its n-well on RAIL, so it has no body effect, and it is sized at slow and cold. fast_cold_high gives 18.5 to 18.6 mA, inside the window, and slow and cold 10.7 to 11.3 mA, outside it. The reviewer's charge-sharing driver (a capacitor precharged to RAIL, switched onto D by an NMOS driven from VREG) raised slow and cold from 11.1 to 13.3 mA in study runs but lowered slow_hot_low from 18.9 to 13.2 mA, so it is not built.
     - the spike testbench at both cold corners in the sizing run and the signoff run, held open by ``pulsegen:spec:spike_peak_current``
   * - 18
     - The first start-up watched the diode node's voltage. A 1 ns or 10 ns VREG ramp at ss and -40 C left the dead cell's diode node at 0.583 V, above the detector's threshold, and the cell stayed off. The running node at ff and 85 C is 0.600 V, so no threshold separates the two.
     - no bias at power-up
     - The start-up compares a copy of the cell's current with a weak sink and kicks the PMOS mirror's gate through an inverter while no current flows. Ramps of 1 ns, 10 ns and 1 us at ss and -40 C, ff and 85 C and tt and 27 C all started in study runs of the cell.
     - ``pulsegen_spike-4.3`` (the sized cell, as ``make signoff`` netlists it, from a 1 ns ramp at ss and -40 C)
   * - 19
     - The first trial sizes missed the window: 17.6 mA at typical, 63.2 pF at fast_cold_high and 10.1 mA at slow and cold, with sample spreads measured on an earlier 4:32 delta-VBE cell.
     - the spike rows fail
     - The speed-up share, the node capacitance and the rail's resistor are calibrated at typical, and the decoupling grew to 300 pF. The corners of the limits file now give 18.45 to 20.01 mA and 65.77 to 79.65 pF, and 20 samples of the committed 8:128 cell stay inside the window. Slow and cold still misses, as in finding 17.
     - the sizing run's window budgets (``pulsegen_spike-1.1`` to ``pulsegen_spike-1.5`` for the check), the spike rows in the signoff run
   * - 20
     - With a 4-unit diode at 2.5 mA, the 32-unit tail carried 93 % of its 1 V current at VCE 0.41 V, so I0 moves with the pair's emitter voltage.
     - costs about 7 % of I0
     - The slope is self-heating and the Early effect, not saturation: the tail's knee is at 0.12 to 0.19 V. The testbench holds TAIL at the pair's emitter voltage with its temperature slope, so the calibration and every figure include that VCE, and the headroom budget takes the VCE where the current falls 5 % below the active region's straight line.
     - the headroom budget at each corner of the limits file (``pulsegen_spike-3.1`` for the check)
   * - 21
     - With the first trial figures, the generator would draw about 2.71 mA from 3.6 V at typical currents (9.76 mW) and about 10.7 mW at 85 C, against the 9.8 mW power row.
     - the power row fails at a hot crossing
     - None yet. The committed cell draws 1.06 mA at typical with the sine clock. The power row comes with the bpm bench and the LDO, where the clock path's gate charge and the bias are to be cut.
     - not built yet (``pulsegen:spec:power``)

Review of the sign-off flow, bad input and mutants
--------------------------------------------------

After the spike path landed, the sign-off flow and the tests were looked at again, alongside a review of the generator's pulse end and power whose findings are numbered 22 to 30. Findings 24 and 29 concern the flow and are built now. The others came with the top cell and are in the next section. A probe of 45 bad inputs to wellsizer and the Makefile handled 39 well, and a draw of 12 mutants of the recipes and the library left five alive. The cases that the probe and the draw found are numbered from 31.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 24
     - ``make test`` sized into ``blocks/`` and wrote the views over the committed ones before the test that compared a fresh sizing with ``blocks/``, so in CI that test compared two fresh sizings and could not fail. A change to a recipe or a design choice that moved a size landed green with stale committed views, and the tests sized the core a second time.
     - committed views can differ from the design
     - ``make test`` sizes, draws and extracts under ``build/fresh`` and leaves ``blocks/`` alone. Each of the ten committed generated files has a ``[[rebuilt]]`` entry, and the tests read the same fresh sizing and its run folders. ``.ci/run`` fails when ``make test`` leaves the checkout changed. The command reads the inductor model, a file named ``.lib``, as Liberty and compares nothing there, so that entry is open with a 'tool:' reason and ``pulsegen-1.2`` compares the model byte for byte. A copy whose design file moved the quench resistor's width from 8 to 9 um, committed without updating its views, failed ``.ci/run`` at ``[[rebuilt]]``, where ``pulsegen_core.sizes`` and ``pulsegen_core.sch`` differed from the fresh ones.
     - ``[[rebuilt]]`` in the signoff run, ``.ci/run``'s clean-tree check, ``pulsegen-1.1`` (the netlist the tests read carries the fresh sizes), ``pulsegen-1.2`` (the inductor model)
   * - 29
     - ``[[rebuilt]]`` compares byte for byte, but xschem writes each schematic's absolute path into its netlists, and a trnoise run does not repeat, so a committed netlist or a figure of an unseeded noise run would fail the comparison on every landing.
     - CI fails on every landing, or the entries get dropped
     - Netlists stay in ``build/`` and are never committed. No bench runs trnoise yet, and its figures will go into a committed file only from runs that set their seed. A ``make`` of the landed design in a second folder gave every committed generated file byte for byte, and the ``[[rebuilt]]`` entries hold that in every sign-off run.
     - ``[[rebuilt]]`` in the signoff run
   * - 31
     - ``wellsizer size pulsegen -cells ''`` started a full sizing as if every cell had been named.
     - minutes of simulation on a typing slip, and every sizes file written
     - An explicit empty ``-cells`` is refused before the limits are read, with the block's cells named.
     - ``options-1.1``
   * - 32
     - A read-only ``-out`` was found only after 69 s of simulation, in a raw Tcl trace ("can't create temporary file") that named no folder.
     - time lost, an error that names nothing
     - Every folder that a command writes into (``-out`` and ``-work`` for ``size``, ``-out``, ``-build`` and ``-work`` for ``views``) is checked right after the options are read. A folder that does not exist yet must be one that can be made.
     - ``options-2.1`` to ``options-2.3``
   * - 33
     - A read-only ``-out`` or ``-build`` in ``views`` ended in the same raw trace.
     - an error that names nothing
     - The same check. A write that still fails, on a full disk say, names the file and the system's reason and leaves no temporary file.
     - ``options-3.1``, ``options-3.3``, ``options-4.1``
   * - 34
     - With a read-only ``-build``, ``views`` had already rewritten the views in ``-out`` when the netlisting failed.
     - a half-written set of views
     - ``-build`` is checked before anything is written.
     - ``options-3.2``
   * - 35
     - ``make bench`` ran a full sizing first, though the README said it ran the testbenches alone.
     - minutes of sizing, and the committed files rewritten
     - ``make bench`` netlists the views of the committed sizes into ``build/views`` and runs the two testbenches, without sizing. The README says so. On a clean clone it took 20 s and left the checkout unchanged.
     - ``make bench`` once on a clean clone
   * - 36
     - A mutant that wrote each corner's spike figures into the sizes from the 60 % duty run instead of the sine survived, because no test ran the spike path's sizing past its refusals.
     - wrong figures in the committed sizes
     - The figures are picked by ``spike_figures``, which is tested on recorded runs whose figures differ at every duty, rising and falling. A full sizing with the mutant wrote a ``pulsegen_spike.sizes`` with 32 lines changed (19.15 mA against the sine's 20.01 mA at typical), so ``[[rebuilt]]`` fails on it too.
     - ``pulsegen_spike-7.2``, ``pulsegen_spike-7.3``, ``mutants-1.6``
   * - 37
     - A mutant that flipped the sign of the kelvin offset in the headroom deck's base bias survived.
     - a wrong headroom budget and tail drop
     - The deck's base bias at 85 C and -40 C is compared with VREG minus half the phase offset scaled by absolute temperature. The mutant moves ``tail_drop`` from 1.0364 to 0.9467 V, and a full sizing with it wrote a ``pulsegen_spike.sizes`` with 54 lines changed, so ``[[rebuilt]]`` fails on it too.
     - ``pulsegen_spike-7.4``, ``mutants-1.7``
   * - 38
     - A mutant that ran the 20 mismatch samples on a 100 % square clock instead of the sine survived.
     - the samples' figures are not the rows' figures
     - The final bench's runs are planned by ``run_plan``, which is tested for every corner at every clock and the samples at typical on the sine clock with seeds 1 to 20. On that clock the measurement refuses the first sample (the peak is 0.03 times the rest current above it), and a full sizing with the mutant stopped there, so ``make test`` fails too.
     - ``pulsegen_spike-7.1``, ``mutants-1.8``
   * - 39
     - A mutant whose printed budget label read 80 % for the 40 % duty run survived, because no test read the printed table.
     - a misleading budget table
     - The duty label is made from the duties that the check compares, and the printed labels of the window and duty rows are compared with their exact text, with the least and the greatest in both orders.
     - ``pulsegen_spike-7.5``, ``pulsegen_spike-7.6``, ``mutants-1.9``
   * - 40
     - A mutant that fitted t0 on 160 grid points instead of 80 survived.
     - none
     - None. Refits of three recorded spikes moved I0, t0 and I0 t0 / VT by 1e-8 to 1.4e-7 of their values, so the mutant is equivalent for design purposes. The sizes keep ten digits, and a full sizing with the mutant wrote a ``pulsegen_spike.sizes`` with 20 lines changed, so ``[[rebuilt]]`` catches it.
     - none

Review of the generator's pulse end and power
---------------------------------------------

After the second core and the spike path landed, a bench that joined the spike path's schematic to the core's extracted netlist and drove it from a 200 MHz sine, and short runs of the extracted core with an ideal spike, probed the core's quench fault and the generator's draw from VREG. Findings 22, 23 and 25 come from those runs, and their figures are theirs. The design was then revised, and the revision, as written before it was built, was given, with the requirements alone, to one fresh reviewer, who worked cases on a stand-in of its numbers: two npn13G2 with Nx 8 cross-coupled through 250 fF, 1 kohm base resistors at VREG plus and minus 50 mV, a 0.49 pF tank at 6.02 GHz with the coil, tap and base losses lumped (a Q of 5.06 without the quench resistor), a quench share of 0.60 (loaded Q 2.02) and an ideal 16 mA, 95 ps spike cut at 1 ns. Findings 26 to 28 and 30 come from that review. Findings 24 and 29 belong to the same numbering and are in the section above. The top cell and its pulse testbench are built now, so findings 23 and 25 are measured by the project. The core's redesign is built too (section "Review of the redesigned core" below), which closes findings 22, 26 and 27. The spike path's cut and the LDO are not built, so findings 28 and 30 stay open on the pending rows named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 22
     - The core's sizing holds the quench authority as a ratio, the faulted FWHM over the nominal one at least 1.3, which the second core meets at 1.59 to 1.63. Yet its extracted faulted FWHM is 0.344 to 0.393 ns, so the specification's fault goes uncaught. For every ideal spike from 12 to 20 mA with t0 from 95 to 150 ps the core's nominal FWHM stayed at 0.19 to 0.26 ns and the faulted one at or below 0.44 ns. The tank's loaded Q of about 1.0 sets the pulse's length, and its other losses cap what the fault can do.
     - a fault of the specification uncaught
     - The core is to be redesigned so that the quench resistor takes most of the tank's loss: a loaded Q near 2, the other losses at a Q of 5 or more and a quench share of at least 0.6. The faulted FWHM is to be budgeted against the limit, at least 0.55 ns at the corner where it is longest, with the nominal FWHM still at most 0.40 ns. With the load tap's two MIMs changed in the extracted netlist to step the load up about six times, not retuned, a 16 mA spike cut at 1 ns gave 0.32 to 0.38 ns nominal and 0.47 to 0.545 ns faulted. Built as the third core: the load stepped up seven times, a 10 um coil and a share of 0.65 give Q_other 5.70 and a loaded Q of 2.0. Its extracted faulted FWHM is 0.596 to 0.690 ns at the five corners, so ``quench_tripled`` is caught, and on the generator's top cell ``quench_generator`` is caught at typical, slow_hot_low and slow and cold (0.604 to 0.781 ns).
     - the sizing run's fault budgets (``doc/design.rst``, section "Pulse budgets and the window"), the faults ``quench_tripled`` and ``quench_generator`` in the signoff run; ``pulse_budgets-5.1`` to ``5.13``
   * - 23
     - The joined generator drew 2.64 mA from VREG at typical, 2.87 mA at slow_hot_low, 2.33 mA at fast_cold_high and 2.02 mA at slow and cold (200 MHz sine). With phase control and the LDO that is about 9.4 mW at 3.3 V and 10.3 mW at 3.6 V, above the power row's 9.8 mW at the hot high-supply crossing. The hyperbola's tail after the pulse carries 40 % of the spike's charge, and the spike path's own circuits take 1.06 mA (0.31 mA with the clock stopped).
     - the power row fails
     - The spike is to be cut a fixed delay after its edge, after the faulted pulse has ended (an ideal 20 mA spike cut at 0.4 ns lowered the core's draw from 1.55 to 0.92 mA with its pulse unchanged), the higher-Q tank lowers the peak, and the spike path's own draw is budgeted at 0.45 mA. The generator's mean draw from VREG is held at 1.6 mA at every corner by the project's row ``draw_from_vreg`` on the pulse testbench, built now. With the third core and the spike path recalibrated to it, it measures 1.401 to 2.308 mA on the top cell's schematic and misses at every corner but slow and cold.
     - ``draw_from_vreg`` in the signoff run (``doc/generator.rst``, section "Draw from VREG"), ``generator-2.1`` and ``generator-2.2`` for the measurement; pending rows ``pulsegen:spec:draw_from_vreg/schematic``, ``pulsegen:spec:power`` and ``wellsizer:review:spike_cut``
   * - 25
     - The spike path's window was checked at the three corners of the limits file and at slow and cold, but not at fast and hot, a crossing that the specification's ranges allow. At ff, bcs and 85 C its peak was 27.9 mA with VREG at 1.455 V and 28.9 mA at 1.545 V, against the window's 24 mA, with a rest current of 0.46 mA, and the spike path itself drew 1.36 to 1.45 mA. The generator there drew 3.25 to 3.34 mA from VREG (vpp 505 mV, FWHM 0.204 ns), about 12.8 mW from 3.6 V with phase control and the LDO.
     - the spike rows and the power row fail at a crossing that no CI run saw
     - Fast and hot (ff, bcs, 85 C, input supply 3.6 V) is a corner of ``signoff/pulsegen.toml`` beside slow and cold, so every testbench runs there. With the spike path recalibrated to the third core's 14 mA, the signoff run gives a fitted I0 of 19.21 to 19.74 mA over the four clocks against the window's 16.8 mA, a rest current of at most 325.6 uA and a draw from VREG of 2.308 mA, while the pulse rows hold on the schematic. The spike path is to be sized against fast and hot as well as slow and cold, which is not built yet.
     - the fast_hot corner in the signoff run; pending rows ``pulsegen:spec:spike_peak_current/schematic``, ``pulsegen:spec:draw_from_vreg/schematic`` and ``wellsizer:review:spike_cut``
   * - 26
     - The revision held the nominal FWHM to 0.8 times the limit at every edge of the spike's window. At slow_hot_low the stand-in gave 0.357 ns with the nominal spike and 0.462 ns at the window's long edge (I0 20 % low, I0 t0 / VT 20 % high, so t0 1.5 times nominal), because the half level fell on a shoulder of the envelope, so the sizing would refuse the revision's own design point.
     - the sizing refuses the planned point
     - The 0.8 budget holds on the nominal spike (t0 within 5 % either side), and at the window's edges every row holds its limit. That is how the third core is sized. Its long window edge at slow_cold reads 0.463 ns against 0.366 ns with the nominal spike, and it is accepted.
     - ``pulse_budgets-3.5`` to ``3.7`` (a window edge at 0.462 and 0.499 ns is neither a budget miss nor a row miss, at 0.501 ns a row miss, each on the first and on the last window run)
   * - 27
     - The faulted-FWHM budget was checked with the nominal spike only. At the window's short edge (I0 20 % high, I0 t0 / VT 20 % low) the stand-in's faulted FWHM was 0.502 ns at slow_hot_low and 0.482 ns at typical, caught by 2 ps, so a real spike inside the window can hide the fault.
     - the specification's fault can go uncaught
     - At the corner where the faulted FWHM is longest it must also exceed 1.05 times the limit at each window edge, besides 1.1 times with the nominal spike. Built: the third core gives 0.651 ns with the nominal spike and 0.583 ns at the short edge at slow_cold on the schematic.
     - ``pulse_budgets-5.6`` to ``5.11``; the sizing run
   * - 28
     - The revision's charge figure was wrong: I0 t0 ln(1 + T/t0) at 16 mA, 95 ps and a 1 ns cut is 3.7 pC, not 2.5 pC (the stand-in drew 3.9 pC at typical and 4.3 pC at slow_hot_low), so its power target (1.1 mA, 4.0 mW) and its claim to meet the 4.9 mW stretch row were false. In the stand-in the faulted envelope was still 28 % of its peak at 1 ns, and a 0.4 ns cut cut the faulted FWHM at slow_hot_low from 0.620 to 0.430 ns.
     - the power target is out of reach, and an early cut hides the fault
     - The target is 1.0 mA for the tail and 1.5 mA (5.4 mW) in all, and the stretch row needs a peak near 12 mA. The cut comes after the faulted pulse's trailing half-level crossing at the window's long edge and the slowest corner, and is also checked where fast MOS meets slow HBT. The core's sizing checks its stand-in's cut at 1 ns against the latest faulted crossing, 0.781 ns, and its draw with a 14 mA spike is 0.954 mA at the most. The spike path's cut is not built yet.
     - ``pulse_budgets-6.1`` to ``6.5``, ``pulsegen-7.3``; pending row ``wellsizer:review:spike_cut``
   * - 30
     - The LDO was to have a bleeder of about 1.5 mA, the landed generator's step between running and stopped. With the cut spike that step falls to about 0.7 to 1.0 mA, and the LDO study left only 2 mV of band at a 0.24 mA error, so a fixed bleeder would overshoot at clock stop.
     - VREG leaves its band at clock stop
     - The bleeder is to be sized from the simulated draw from VREG with the clock running and stopped at each corner. The running figure is ``vreg_ma`` of the pulse testbench, built now. Not built yet.
     - pending row ``wellsizer:cell:ldo``

Review of the redesigned core
-----------------------------

The core's redesign, as written before it was built (a load tap stepped up about six times, a 10 um coil, a quench share of 0.65 and a 16 mA spike cut at 1 ns), was given with the requirements alone to one fresh reviewer. The reviewer sized that point with wellsizer, drew and extracted it with the project's scripts (1.44 nH, Q 12.44, 155.4 ohm) and ran the extracted netlist with 50 ohm loads, VREG at 1.5 V and an ideal spike of 16 mA and 95 ps with t0 following temperature, a 0.3 mA rest current and a 1 ns cut with a 20 ps fall. The faulted runs lengthened the quench rppd from 4.52 to 14.1 um (466 ohm). Headroom, range, quiet between pulses and the cut's fall showed no fault: the pair's collectors raised 0.3 V above the bases moved vpp by 0.4 % at most, fc stayed within 5.467 to 6.17 GHz and bw10 at or above 2272 MHz at every window edge and corner, constant-tail runs at 0.3 and 0.377 mA decayed below 1e-12 V at all five corners, and falls of 1 to 50 ps moved the FWHM by 0.3 ps at most. The design was built with the fixes below, and its figures are those of the sizing run in ``doc/design.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 41
     - At a 0.3 mA rest current the extracted core drew 1.129 mA from VREG at slow_hot_low and 1.132 mA at fast_hot, over the 1.1 mA budget, because t0 is 113 ps at 85 C and the spike carries 4.14 pC. The cut must come after 0.85 ns, and for the draw it must come before 0.915 ns, so no delay fits.
     - the core's draw budget fails
     - The rest current is 0.2 mA and the peak 14 mA, with the cut at 1 ns. The sizing run's greatest draw is 0.954 mA (fast_hot, t0 x1.05, 15.3 % margin), and the latest faulted trailing half level comes 0.781 ns after the edge (slow_hot_low, long window edge), 28.1 % before the cut. The spread of a MOS delay over the corners belongs to the spike path's cut.
     - the sizing run's draw and cut budgets; ``pulse_budgets-4.1`` to ``4.5`` and ``6.1`` to ``6.5``, ``pulsegen-7.2`` and ``7.3``; pending row ``wellsizer:review:spike_cut``
   * - 42
     - The rest current sets the faulted FWHM, because 0.3 mA is 25 to 50 % of the faulted core's critical current. From 0.3 to 0.1 mA the faulted FWHM at slow_hot_low with the nominal spike (t0 x0.95) fell from 0.661 to 0.561 ns, and at typical from 0.634 to 0.535 ns, while the nominal FWHM moved by 2 ps or less. A spike path whose rest current is low at a corner can therefore hide the fault there.
     - costs margin on the fault budget
     - The fault budgets run at the design's rest current, which the spike path copies. Its least rest current was 0.65 of the design's at slow_cold when it was sized for the second core, and is 0.74 to 0.78 of it now (147.9 to 155.9 uA). A study run of the committed core's faulted slow_cold runs at 0.13 mA (0.65 of 0.2 mA) gave 0.643 ns with the nominal spike and 0.541 ns at the short window edge, against 0.651 and 0.583 ns at 0.2 mA, still above the 0.55 and 0.525 ns budgets. The generator's own quench fault runs the spike path's real rest current.
     - the study run (not committed); the fault ``quench_generator`` in the signoff run
   * - 43
     - At slow_cold on the window's long edge a second lobe of the envelope stood at 0.504 to 0.515 of the peak, with the dip before it just under half. Raising the quench resistor to 185 ohm made the FWHM jump to 0.4998 ns there, and to 0.4865 ns with the nominal spike at t0 x1.05. slow_cold was not a corner of the core's pulse runs, so only sign-off would have seen it.
     - costs margin, and the sizing could not see it
     - slow_cold and fast_hot are corners of the core's sizing now, both for the critical current and for every pulse run, so a jump shows as an FWHM over the 0.8 budget with the nominal spike or over the row at a window edge. The load tap of 8 was refused that way (0.468 ns at slow_cold, t0 x1.05). No separate budget on the second lobe is kept, because the jump it guards against is measured directly at every corner.
     - the candidates table in ``doc/design.rst``, section "Design iteration"; ``pulse_budgets-3.1`` to ``3.7``
   * - 44
     - With the quench resistor tripled, the fast corners sit on the limit: 0.502 to 0.559 ns at fast_cold_high and 0.497 to 0.597 ns at fast_hot with the nominal spike, 0.487 and 0.482 ns at the short window edge.
     - note
     - The fault is caught by the row failing at some corner, and the budget holds it at the corner where the faulted pulse is longest. The faulted figures at every corner are printed by the sizing and given in ``doc/design.rst``, so which corners catch it is written down rather than claimed for all.
     - the sizing run's quench table and the fault ``quench_tripled`` in the signoff run
