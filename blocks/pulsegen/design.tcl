# Design choices for the pulse generator's oscillator core

# tank and inductor (inductor3 on TopMetal2)
set centre_frequency 6.0e9
set inductor_turns 2
set inductor_width 10.0e-6
set inductor_space 2.1e-6
set inductor_diameter 160.0e-6

# load tap: each 50 ohm output is stepped up to this many times its value
set load_resistance 50.0
set tap_ratio 7.0
set tap_shunt_q 1.0

# share of the tank's conductance taken by the quench resistor
set quench_share 0.65
set quench_width 8.0e-6

# pair: the largest tail current one device must carry at its peak fT
set pair_current 20.0e-3

# cross-coupling and base network
set coupling_ratio 0.8
set base_resistance 1000.0
set base_width 1.0e-6

# operating point
set supply 1.5
set tune_current 3.0e-3
set clock_frequency 200.0e6

# the spike the core is sized for: I0 / (1 + t / t0) from each rising clock
# edge, t0 at the reference temperature and following absolute temperature
set spike_peak_current 14.0e-3
set spike_t0 95.0e-12
set spike_reference_temperature 27.0
set spike_rest_current 0.2e-3

# the spike is cut this long after its rising edge, with a linear fall
set spike_cut 1.0e-9
set spike_cut_fall 50e-12

# the spike path holds I0 and I0 t0 / VT within this fraction of the above
set spike_window 0.2

# pair imbalance from the phase control at the reference temperature (PTAT)
set phase_offset 0.1

# spike path: mirror of Nx 1 units, diode-connected input and the tail
set spike_tail_units 32
set spike_diode_units 4

# delta-VBE cell (few diode-connected units against many with the emitter
# resistor) and its unit current at the reference temperature
set ptat_few_units 8
set ptat_many_units 128
set ptat_unit_current 12.5e-6

# PTAT rail at the reference temperature, and the regulator's gain from VP
set rail_voltage 1.0
set rail_gain 1.3333333333
set rail_divider_current 10e-6

# node capacitance and the speed-up capacitor's share of it, first guesses
# that the sizing calibrates at typical
set spike_node_capacitance 7.5e-12
set spike_speedup_share 0.13

# driver on the rail (PMOS width), its chain's taper, the reset switch
set driver_width 200e-6
set driver_taper 4
set switch_width 60e-6

# decoupling of the rail and of the reset level, each
set decoupling 300e-12

# the LDO's band around the supply
set supply_band 0.03
