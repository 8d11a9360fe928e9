current_design gaurix_cal

set count_period 1.923
set ref_period [expr {20 * $count_period}]

# clocks
create_clock -name div_clk -period $count_period [get_ports div_clk]
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# the gated count clock is div_clk through count_gate.gate (sg13g2_lgcp_1),
# whose only arc to GCLK is from CLK, so it needs no clock of its own

# 5% derate at both corners
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set ref_inputs [get_ports {target[*] settle[*]}]
set ref_outputs [get_ports {code[*] done range_error fast_start count[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay [expr {0.2 * $ref_period}] -clock clk_ref $ref_inputs
set_output_delay [expr {0.2 * $ref_period}] -clock clk_ref $ref_outputs
set_output_delay [expr {0.2 * $count_period}] -clock div_clk [get_ports gate]

# The crossings below are the only paths between clk_ref and div_clk. Each
# gets a data-path bound and no hold check, and any other path between the
# two clocks is still timed at their edge relation, so an unlisted crossing
# shows as a failure.

# rst_n is asynchronous and is released through two flops in each domain.
# Its removal check is false, and the bound keeps its wiring to the four
# synchroniser flops short.
set_max_delay $count_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# gate_ref is a level held for 16 reference cycles and is synchronised by
# gate_sync, so one div_clk period bounds it and hold is false.
set gate_ref_flop [get_cells {gate_ref$*}]
set gate_first_flop [get_cells {gate_sync[0]$*}]
set_max_delay $count_period -ignore_clock_latency -from $gate_ref_flop -to $gate_first_flop
set_false_path -hold -from $gate_ref_flop -to $gate_first_flop

# done is the clock-gate enable and is synchronised by enable_sync on the
# ungated div_clk, so one div_clk period bounds it and hold is false.
set done_flop [get_cells {done$*}]
set enable_first_flop [get_cells {enable_sync[0]$*}]
set_max_delay $count_period -ignore_clock_latency -from $done_flop -to $enable_first_flop
set_false_path -hold -from $done_flop -to $enable_first_flop

# count_div is a held bus. The counter stops within three div_clk periods of
# the gate falling and is captured one reference cycle after the fall, then
# holds until two div_clk periods after the next gate rise. The bound leaves
# a fourth div_clk period for the count clock's latency, and hold is false
# because the bus is still for a reference cycle after the capture.
set count_flops [get_cells {count_div[*]$*}]
set_max_delay [expr {$ref_period - 4 * $count_period}] -ignore_clock_latency \
    -from $count_flops -to [get_clocks clk_ref]
set_false_path -hold -from $count_flops -to [get_clocks clk_ref]
