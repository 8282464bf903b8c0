# octant_logic: clocks, crossings and ports (ns, pF). doc/logic.md, flow.

# CLOCKS
# Each counted clock at the top of what it reaches. fb100 in the band search: band 0 at ff, vtune
# 1.6 V, 1.91 GHz / 16. clk_ring and rep_ring in the ring search (both rings get the trial code):
# the bank's top at ff, 1232 MHz / 8 (bank bench, bank_top). A port carries one clock, so the
# detector on clk_ring is timed at the search period too; it runs through the ring search.
set ref_period  20.0
set fb_period    8.3
set ring_period  6.4

create_clock -name clk_ref  -period $ref_period              [get_ports clk_ref]
create_clock -name fb100    -period $fb_period               [get_ports fb100]
create_clock -name fb50     -period [expr {2 * $fb_period}]  [get_ports fb50]
create_clock -name clk_ring -period $ring_period             [get_ports clk_ring]
create_clock -name rep_ring -period $ring_period             [get_ports rep_ring]

# 5 % on every cell and wire delay, late paths slower and early ones faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# CROSSINGS
# Only into the first flop of a two-flop synchroniser (octant_sync, the counters' gate pairs).
set_false_path -from [get_clocks clk_ref] \
  -to [get_cells {*_counter.rise_meta* *_counter.fall_meta* detector.sync_*.meta*}]
set_false_path -from [get_clocks fb50] -to [get_cells detector.sync_feedback.meta*]
set_false_path -from [get_clocks {fb100 clk_ring rep_ring}] -to [get_cells sync_*.meta*]

# Counts into clk_ref: read three clk_ref edges after the acknowledge has fallen and the count
# stopped (handshake), so any skew between bits is harmless; bounded to one reference period.
set counts [get_cells {*_counter.rising* *_counter.falling*}]
set_max_delay $ref_period -ignore_clock_latency -from $counts -to [get_clocks clk_ref]
set_false_path -hold -from $counts -to [get_clocks clk_ref]

# Reset: asserted at once, released through each domain's reset synchroniser
set_false_path -from [get_ports rst_n]

# PORTS
set bus_inputs [get_ports {sel we addr[*] wdata[*]}]
set_input_delay  [expr {0.2 * $ref_period}] -clock clk_ref $bus_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $bus_inputs
set_output_delay [expr {0.2 * $ref_period}] -clock clk_ref \
  [get_ports {rdata[*] band[*] icp_trim[*] rcode[*] rcode_rep[*] vt_force pd div_rstb cal_fail}]
set_output_delay [expr {0.2 * $ring_period}] -clock clk_ring [get_ports {cp_en inj_en}]
# locked: the clk_ref sequencer's state gated by the clk_ring hold (clk_ref stops in an outage),
# an asynchronous status that its reader synchronises; bounded instead of given a clock
set_max_delay 10.0 -to [get_ports locked]
set_load 0.02 [all_outputs]
