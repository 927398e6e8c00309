current_design cbsc_testmode

# CLOCK
# The flops take phi1's fall, and every constraint below is written against that edge. The flow's
# global route step redefines the clock with its default waveform, so a 47 ns high time given here
# would be lost before the final timing.
create_clock -name phi1 -period 100 [get_ports phi1]
set_clock_transition 0.2 [get_clocks phi1]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LATE FROM THE CORE
# late is cleared at phi2's rise, 3 ns after phi1 falls, and set from phi2's fall, 50 ns after it.
# 60 ns leaves 10 ns for the control to settle it.
set_input_delay -clock phi1 -clock_fall -max 60 [get_ports late]
set_input_delay -clock phi1 -clock_fall -min 3 [get_ports late]

# ASYNCHRONOUS INPUTS
set_false_path -from [get_ports {rst_n test_en}]

# SCAN OUTPUT
set_output_delay -clock phi1 -clock_fall -max 20 [get_ports scan_out]
set_output_delay -clock phi1 -clock_fall -min 0 [get_ports scan_out]
