# bohrix_logic at 4.25 MHz, read at the flow's slow and fast corners

set period 235.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# pins and loads
set_input_transition 1.0 [all_inputs]
set controls [get_ports {sample calshort forced fbit}]
set outputs [get_ports {dout* done busy raw* radix* calfail}]
set_load 0.01 $controls
set_load 0.05 $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RST_N, PD, START and CAL are asynchronous and land on synchronisers, so they get a bound
# that keeps each route to its first stage short, and no hold check.
set async_inputs [get_ports {rst_n pd start cal}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# COMP moves only when the comparator fires, after CLK falls. CMPCLK rose 1.8 to 4.7 ns after
# CLK fell (a scratch ngspice run of the unloaded phase generator at tt, ss and ff, not kept as a
# bench) and the decision takes up to 5 ns, so 20 ns past the fall leaves room for a slow one.
set_input_delay -max [expr {$period / 2 + 20.0}] -clock clk [get_ports comp]
set_input_delay -min [expr {$period / 2}] -clock clk [get_ports comp]

# The phase generator latches SAMPLE and CALSHORT while P1 is high, and P1 falls after CLK
# falls, so both must settle by CLK's fall.
set_output_delay -max 0.0 -clock clk -clock_fall [get_ports {sample calshort}]
set_output_delay -min 0.0 -clock clk -clock_fall [get_ports {sample calshort}]

# FORCE and FBIT leave on CLK's fall and must settle before P2 rises. P2 rose 3.5 ns after CLK
# fell at the earliest (ff, -40 C, in the same scratch run), so they get 3 ns after that same
# edge: a negative output delay, checked against the launching edge.
set_output_delay -max -3.0 -clock clk -clock_fall [get_ports {forced fbit}]
set_output_delay -min 0.0 -clock clk -clock_fall [get_ports {forced fbit}]
set_multicycle_path -setup 0 -to [get_ports {forced fbit}]

# The system reads DOUT and the flags on the next rising edge, and half a period is left for
# its wiring and setup.
set_output_delay -max [expr {$period / 2}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
