# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the routed block
# ----------------------------------------------------------------------------
# gcd's own clock and input and output budgets, 20% of the period each
set period 1.1
set budget [expr {$period * 0.2}]

create_clock -name core_clock -period $period [get_ports clk]

# The isolation latches close on the falling edge of hold_b. As a clock of
# the same period and phase, it lets the timer check D against that edge and
# time Q into gcd.
create_clock -name hold_clock -period $period [get_ports hold_b]

set_input_delay  $budget -clock core_clock [all_inputs -no_clocks]
set_output_delay $budget -clock core_clock [all_outputs]
