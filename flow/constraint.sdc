# pll_ctrl's timing for the stock flow on asap7, in the kit's Liberty units: ps and fF.
# Read by every step of `make flow` and by flow/report.tcl on the routed block.
current_design pll_ctrl

# The reference, 250 MHz (specification, Reference input)
set ref_period 4000.0
# div8 at the ring's highest frequency, band 0 at the lowest vtune at ff: 9.07 GHz (divider bench) over
# 8. Its rising and falling edges each clock a Gray counter, so both edges are in use.
set div8_period 882.0
# On-chip variation: every delay 5% longer on late paths and 5% shorter on early ones, at both corners
set derate 0.05

create_clock -name clk_ref -period $ref_period [get_ports clk_ref_i]
create_clock -name clk_div8 -period $div8_period -waveform [list 0.0 [expr {$div8_period / 2.0}]] \
  [get_ports clk_div8_i]
# Jitter and duty error of each clock: the reference's input buffer and the divider's own edges
set_clock_uncertainty 20.0 [get_clocks {clk_ref clk_div8}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# The Gray words cross from div8 to the reference domain. One bit moves a div8 edge, so each word's
# bits must reach the first sampling flops within one div8 period of each other, whatever the clock
# latencies; set_clock_groups would drop this bound. The bus is taken from its clock, because synthesis
# merges each Gray word's top bit with the binary count's. Hold across the crossing is meaningless.
set gray_meta_q [get_cells {u_freq_counter.rise_meta_q* u_freq_counter.fall_meta_q*}]
set_max_delay $div8_period -ignore_clock_latency -from [get_clocks clk_div8] -to $gray_meta_q
set_false_path -hold -from [get_clocks clk_div8] -to $gray_meta_q

# Reset: rst_ni asserts asynchronously in both domains by design and is released through the
# two-flop synchroniser on clk_ref, whose first stage may resolve late, so the port is not timed.
set_false_path -from [get_ports rst_ni]
# The synchroniser's output clears the div8 counters asynchronously; a release near a div8 edge leaves
# a count of 0 or 1, and the logic only takes differences of counts many reference cycles later
# (pll_ctrl, reset release). Its recovery and removal to the clk_ref flops are timed.
set_false_path -from [get_cells {rst_sync_q[1]*}] -to [get_clocks clk_div8]

# Register port: driven from flops on clk_ref in the receiver's register block, and read back by
# flops on clk_ref there; each side is given 40% of the reference period for its own logic and wire.
set port_inputs [get_ports {addr_i* wdata_i* we_i}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $port_inputs
set_input_delay -clock clk_ref [expr {0.4 * $ref_period}] $port_inputs
set_input_delay -clock clk_ref -min 0.0 $port_inputs
set_output_delay -clock clk_ref [expr {0.4 * $ref_period}] [get_ports {rdata_o*}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {rdata_o*}]

# Analog controls and status: each leaves a flop on clk_ref. The switches they drive settle for many
# reference cycles after a change, but every bit of a code must arrive within half a reference period,
# so that a code never spans two cycles at the pump, the ring or the clamp.
set analog_outputs [get_ports {band_o* trim_o* clamp_o* pfd_en_o ndiv_o* locked_o lol_o cal_done_o cal_fail_o
  mon_en_o mon_lane_o* mon_sel_o* mon_code_o* mon_zero_o mon_sample_o}]
set_output_delay -clock clk_ref [expr {0.5 * $ref_period}] $analog_outputs
set_output_delay -clock clk_ref -min 0.0 $analog_outputs
# The phase-spacing monitor's decision follows mon_sample's rise within a nanosecond, but its latch may
# resolve late near its threshold, so it enters through two flops and the port is not timed.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports mon_out_i]
set_false_path -from [get_ports mon_out_i]

# A switch gate and its wire to the analog blocks; the register port's flops at the far side alike
set_load 4.0 [all_outputs]
