# ----------------------------------------------------------------------------
# constraint.sdc  clock, derates and port budgets of the controller
# ----------------------------------------------------------------------------

current_design march_cminus

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ============================================================================
# Macro figures
# ============================================================================
# The macro is clocked by the same net, taken as balanced to the mean clock
# arrival at the controller's registers.

# specification, clock to data out at most 4 ns at the worst corner
set access_max_ns 4.0

# q holds between reads and changes only after the edge that starts one; no
# lower bound is specified, so the earliest change is taken at the edge
set access_min_ns 0.0

# The macro's worst setup and hold over its pins, pin_timing bench at the
# five corners: setup 0.244 ns (din, ss_cold), hold 0.118 ns (ce, ss_cold),
# each rounded up. The bench does not run at the library's hot slow corner,
# so the setup is given twice its measured value.
set macro_setup_ns 0.49
set macro_hold_ns  0.12

# ============================================================================
# System side
# ============================================================================
# start, rst_n, done and fail face the rest of the chip, which is not
# specified; they get the stock flow's example budget of 20 percent.

set system_ns [expr {0.2 * $clk_period}]

# ============================================================================
# Port delays
# ============================================================================

source /opt/signoff/sdc.tcl
set reference [at_mean_arrival clk]

set macro_inputs  [get_ports {q[*]}]
set macro_outputs [get_ports {ce we addr[*] din[*]}]
set system_inputs [get_ports {start rst_n}]
set system_outputs [get_ports {done fail}]

set_input_delay  {*}$reference -max $access_max_ns $macro_inputs
set_input_delay  {*}$reference -min $access_min_ns $macro_inputs
set_output_delay {*}$reference -max $macro_setup_ns $macro_outputs
set_output_delay {*}$reference -min [expr {-$macro_hold_ns}] $macro_outputs

set_input_delay  {*}$reference -max $system_ns $system_inputs
set_input_delay  {*}$reference -min 0.0 $system_inputs
set_output_delay {*}$reference -max $system_ns $system_outputs
set_output_delay {*}$reference -min 0.0 $system_outputs
