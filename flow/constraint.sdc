# The timing constraints of sar, the offset-calibration logic of eqtia. Units: ns, pF.
# One clock, clk at 50 MHz; every register samples on its falling edge. The
# comparator latches on clk's rising edge and the IDAC settles on the code before
# the next one, so both port budgets count from the rising edge.

current_design sar

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
# jitter and skew allowance beyond the propagated tree
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports: driven by a buffer, each output loads a few gates and 10 fF of wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# cmp: the comparator's decision after clk's rise (0.43 ns at 2 mV overdrive,
# typical); 5 ns leaves it room for small inputs and the logic the rest of the
# half period before the falling edge that reads it
set_input_delay -clock clk -max 5.0 [get_ports cmp]
set_input_delay -clock clk -min 0.1 [get_ports cmp]

# cal: asynchronous, taken by a two-flop synchroniser; clocked here only to carry
# the two exceptions below
set_input_delay -clock clk 0.0 [get_ports cal]
# exception: cal has no clock relation, so a bound on its wire to the first
# synchroniser stage (a quarter period) replaces the single-cycle setup check
set_max_delay 5.0 -ignore_clock_latency -from [get_ports cal]
# exception: cal has no clock relation, so a hold check against clk means nothing
set_false_path -hold -from [get_ports cal]

# dac, swp, done: launched on the falling edge; the IDAC and the comparator's
# chopper settle in the 7 ns before the rising edge that latches the next decision
set_output_delay -clock clk -max 7.0 [get_ports {dac[*] swp done}]
set_output_delay -clock clk -min 0.0 [get_ports {dac[*] swp done}]

# cclk = clk & cken: a clock, not data, so no output delay. The timer infers no
# check on the gate's enable; flow/run.sh measures it from the final arrivals
# (cken, launched on the falling edge, settles before clk rises at the gate and
# holds until clk has fallen there).
