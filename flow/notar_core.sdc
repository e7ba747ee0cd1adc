# NOTAR logic (notar_core): timing constraints for the stock ASAP7 flow and the sign-off bench
# `flow`. Units are the kit's Liberty units: ps and fF.
current_design notar_core

# The 625 MHz word clock (ck1g25 divided by two). 20 ps of setup and 10 ps of hold uncertainty
# for its jitter.
set period 1600
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 20 [get_clocks clk]
set_clock_uncertainty -hold 10 [get_clocks clk]

# 5 % on-chip variation on cells and nets, early and late.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set data_in [get_ports {din[*]}]
set apb_in  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set async_in [get_ports {rst_n det_q}]
set word_out [get_ports {rx_word[*]}]
set ctrl_out [get_ports {boost[*] thr_hi[*] thr_mid[*] thr_lo[*] os_en det_ck det_rst}]
set apb_out [get_ports {prdata[*] pready pslverr}]

# Drivers and loads outside the block.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]

# din: the three demuxes' 1.25 GHz words change a clock-to-q after each ck1g25 rise, 400 ps after
# each edge of clk (rtl/deser2.sv), and the logic samples on both clk edges. Nominal 400 ps; late
# 500 ps (the demux latch's clock-to-q, about 30 ps at ss, and 70 ps of phase error between
# ck1g25 and clk), early 300 ps (100 ps of phase error, no clock-to-q credit).
set_input_delay -clock clk -max 500 $data_in
set_input_delay -clock clk -min 300 $data_in
set_input_delay -clock clk -clock_fall -max 500 -add_delay $data_in
set_input_delay -clock clk -clock_fall -min 300 -add_delay $data_in

# APB inputs from a master on clk: 40 % of the period outside, at least 50 ps of hold.
set_input_delay -clock clk -max [expr {0.4 * $period}] $apb_in
set_input_delay -clock clk -min 50 $apb_in

# rst_n (asserted asynchronously, released through the two-flop reset synchroniser) and det_q
# (the detector comparator's output, two-flop synchroniser): both are bounded to one period from
# the clk edge; they keep no hold relation to clk.
set_input_delay -clock clk 0 $async_in
# exception: rst_n and det_q are asynchronous to clk (each enters a two-flop synchroniser), so no
# hold check applies to them
set_false_path -hold -from $async_in

# Word interface: rx_word to the accelerator's logic on clk: 25 % of the period for its wires and
# setup, 20 ps of hold.
set_output_delay -clock clk -max [expr {0.25 * $period}] $word_out
set_output_delay -clock clk -min 20 $word_out

# Analog controls (CTLE boost, DAC codes, offset-cancel switch, detector clock and reset): half
# a period to their blocks.
set_output_delay -clock clk -max [expr {0.5 * $period}] $ctrl_out
set_output_delay -clock clk -min 0 $ctrl_out

# APB read data and responses: 40 % of the period to the master.
set_output_delay -clock clk -max [expr {0.4 * $period}] $apb_out
set_output_delay -clock clk -min 0 $apb_out
