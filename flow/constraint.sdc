# -----------------------------------------------------------------------------
# constraint.sdc -- datapath timing constraints
# -----------------------------------------------------------------------------

current_design islark_dp

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

set clk_period 390.625

# No dc or overdrive run has recorded a ring count at ff_hot, so the ring
# clocks take 1.6 times the ff_hot centre count of 315 transitions per clock
# (Islark architecture, section 5.3), 504 transitions or 92.16 MHz at tap 0,
# plus 25 % (115.2 MHz).
set ring_period 8.681

create_clock -name clk   -period $clk_period  [get_ports clk]
create_clock -name clk_a -period $ring_period [get_ports clk_a]
create_clock -name clk_b -period $ring_period [get_ports clk_b]

# The counts cross into clk where the phase decode never reads a sample near
# its own counter edge, and en clears the counters at any time, so no timed
# path exists between the rings and clk.
set_clock_groups -asynchronous -group clk -group clk_a -group clk_b

set_input_transition 0.15 [all_inputs]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# SAFF clk-to-q after the rising clk edge at its test points: 1 mV at ss_cold
# (the later of 0.6 V and 0.94 V common mode) for the latest arrival, taps at
# the rails at ff_hot for the earliest. A small input where two taps cross
# near two thirds of vdda resolves later; qa and qb are registered on the
# falling edge, half a period on, which covers it (SAFF datasheet, section 4).
set_input_delay -clock clk -max 2.583 [get_ports {qa[*] qb[*]}]
set_input_delay -clock clk -min 0.273 [get_ports {qa[*] qb[*]}]

# asynchronous reset and clear
set_false_path -from [get_ports {rst_n en}]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

# Every output, code and dout alike, is read by the host on clk, which is
# given a fifth of the period.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# -----------------------------------------------------------------------------
# Derating
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
