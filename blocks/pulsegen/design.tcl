# Design choices for the pulse generator's oscillator core

# tank and inductor (inductor3 on TopMetal2)
set centre_frequency 6.0e9
set inductor_turns 2
set inductor_width 6.0e-6
set inductor_space 2.1e-6
set inductor_diameter 80.0e-6

# load tap: each 50 ohm output is stepped up to this many times its value
set load_resistance 50.0
set tap_ratio 4.0
set tap_shunt_q 1.0

# share of the tank's conductance taken by the quench resistor
set quench_share 0.5
set quench_width 8.0e-6

# pair: the largest tail current one device must carry at its peak fT
set pair_current 16.0e-3

# cross-coupling and base network
set coupling_ratio 0.8
set base_resistance 1000.0
set base_width 1.0e-6

# operating point
set supply 1.5
set tune_current 3.0e-3
set clock_frequency 200.0e6
set spike_peak_current 16.0e-3
