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
set settings [get_ports {CODE[*] TCATH[*] TWAKE[*] TSKIP[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# one buffer's input and its wire at each output
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival CLK]

# CMP comes from the comparator's latch, set within 25 ns of the rising
# strobe, and is read on the falling edge
set decision_time 25.0
set_input_delay {*}$outside -max $decision_time $comparator
set_input_delay {*}$outside -min 1.0 $comparator

# Every output reaches its analog block through a buffer, and the bridge
# controls then pass a level shifter of up to 50 ns, all within the cycle.
set output_budget 60.0
set_output_delay {*}$outside -max $output_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST drives the monitor's reset switch through a buffer and no level
# shifter. Its cathodic release comes from a falling-edge flop, so it gets
# 10 ns after that edge instead of the budget above.
set_output_delay {*}$outside -max [expr {$period / 2 - 10.0}] [get_ports RST]

# A high decision also cuts ANOD through gates alone, and that path gets
# 3 ns of its own. OpenSTA counts the port budgets above on a max delay
# path too, so they are added back.
set stop_path 3.0
set_max_delay [expr {$decision_time + $stop_path + $output_budget}] -ignore_clock_latency \
    -from $comparator -to [get_ports ANOD]

# RST_N and FIRE change at any time. FIRE and the release of RST_N pass two
# flip-flops before use (RST_N asserts their clear directly), so
# their wires to the first stage are bounded to a tenth of the period
# instead of timed against the clock.
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay [expr {$period / 10}] -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# CODE, TCATH, TWAKE and TSKIP are set before FIRE and held through the pulse. The
# FIRE synchroniser leaves them at least two cycles to settle before they
# are latched, so their paths are bounded to one period.
set_input_delay {*}$outside 0.0 $settings
set_max_delay $period -ignore_clock_latency -from $settings
set_false_path -hold -from $settings
