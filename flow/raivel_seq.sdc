# Raivel sequencer constraints
source /opt/signoff/sdc.tcl

# 10 MHz, the scaled pulse test's clock (1 MHz in real time)
set period 100.0
create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set comparator [get_ports CMP]
set asynchronous [get_ports {RST_N FIRE}]
set settings [get_ports {CODE[*] TCATH[*] TWAKE[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# one buffer's input and its wire at each output
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival CLK]

# CMP comes from the comparator's latch, set within 25 ns of the rising
# strobe, and is read on the falling edge
set_input_delay {*}$outside -max 25.0 $comparator
set_input_delay {*}$outside -min 1.0 $comparator

# Every output reaches its analog block through a buffer, and the bridge
# controls then pass a level shifter of up to 50 ns, all within the cycle.
set_output_delay {*}$outside -max 60.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N and FIRE change at any time. FIRE and the release of RST_N pass two
# flip-flops before use (RST_N asserts their clear directly), so
# their wires to the first stage are bounded to a tenth of the period
# instead of timed against the clock.
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay [expr {$period / 10}] -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# CODE, TCATH and TWAKE are set before FIRE and held through the pulse. The
# FIRE synchroniser leaves them at least two cycles to settle before they
# are latched, so their paths are bounded to one period.
set_input_delay {*}$outside 0.0 $settings
set_max_delay $period -ignore_clock_latency -from $settings
set_false_path -hold -from $settings
