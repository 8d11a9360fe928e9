current_design gaurix_cal

set count_period 1.923
set ref_period [expr {20 * $count_period}]

# clocks
create_clock -name div_clk -period $count_period [get_ports div_clk]
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# the gated count clock is div_clk through count_gate.gate and the gated
# reference clock is clk_ref through ref_gate.gate (both sg13g2_lgcp_1), whose
# only arc to GCLK is from CLK, so neither needs a clock of its own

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
# Its removal check is false, and the bound keeps its wiring to the reset and
# sleep synchroniser flops short.
set_max_delay $count_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# pd is asynchronous as well. It sets two flops in each domain, which release
# the sequencer and the count two edges after pd falls, and it is the enable of
# the reference clock gate, whose latch may catch it at a clock edge and pass a
# runt while the sequencer is held clear. It gets the same bound as rst_n and no
# hold check, at the gate's enable as at the flops. The input delay only gives
# the enable's setup check a clock, without which the enable is unconstrained.
set_input_delay 0 -clock clk_ref [get_ports pd]
set_max_delay $count_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# gate_ref is a level held for 16 reference cycles and is synchronised by
# gate_sync, so one div_clk period bounds it and hold is false.
set gate_ref_flop [get_cells {gate_ref$*}]
set gate_first_flop [get_cells {gate_sync[0]$*}]
set_max_delay $count_period -ignore_clock_latency -from $gate_ref_flop -to $gate_first_flop
set_false_path -hold -from $gate_ref_flop -to $gate_first_flop

# calibrated is the count clock gate's enable and is synchronised by
# enable_sync on the ungated div_clk, so one div_clk period bounds it and hold
# is false.
set calibrated_flop [get_cells {calibrated$*}]
set enable_first_flop [get_cells {enable_sync[0]$*}]
set_max_delay $count_period -ignore_clock_latency -from $calibrated_flop -to $enable_first_flop
set_false_path -hold -from $calibrated_flop -to $enable_first_flop

# count_div is a held bus. The counter stops within three div_clk periods of
# the gate falling and is captured one reference cycle after the fall, then
# holds until two div_clk periods after the next gate rise. The bound leaves
# a fourth div_clk period for the count clock's latency, and hold is false
# because the bus is still for a reference cycle after the capture.
set count_flops [get_cells {count_div[*]$*}]
set_max_delay [expr {$ref_period - 4 * $count_period}] -ignore_clock_latency \
    -from $count_flops -to [get_clocks clk_ref]
set_false_path -hold -from $count_flops -to [get_clocks clk_ref]
