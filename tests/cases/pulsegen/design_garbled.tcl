set centre_frequency 6.0e9
set inductor_turns {2
