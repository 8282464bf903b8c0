// Calibration, lock and loss-of-reference logic of the eight-phase clock.
module octant_logic (
  input  logic       clk_ref,    // 50 MHz reference
  input  logic       fb100,      // oscillator / 16
  input  logic       fb50,       // oscillator / 32, to the PFD
  input  logic       clk_ring,   // main ring / 8
  input  logic       rep_ring,   // replica ring / 8
  input  logic       rst_n,

  input  logic       sel,
  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,

  output logic [3:0] band,
  output logic [1:0] icp_trim,   // pump current step for the band in use, registered
  output logic [5:0] rcode,
  output logic [5:0] rcode_rep,
  output logic       inj_en,
  output logic       cp_en,
  output logic       vt_force,
  output logic       pd,
  output logic       div_rstb,   // feedback divider reset, realigns fb50 to the reference
  output logic       locked,
  output logic       cal_fail
);
  localparam int BAND_COUNT_WIDTH = 10;
  localparam int RING_COUNT_WIDTH = 12;
  localparam int LOCK_WINDOW      = 64;  // reference periods a lock window; an unlock is held this long

  // RESETS
  logic ref_rst_n, fb100_rst_n, fb50_rst_n, ring_rst_n, rep_rst_n;

  octant_reset_sync reset_ref   (.clk(clk_ref),  .rst_n, .domain_rst_n(ref_rst_n));
  octant_reset_sync reset_fb100 (.clk(fb100),    .rst_n, .domain_rst_n(fb100_rst_n));
  octant_reset_sync reset_fb50  (.clk(fb50),     .rst_n, .domain_rst_n(fb50_rst_n));
  octant_reset_sync reset_ring  (.clk(clk_ring), .rst_n, .domain_rst_n(ring_rst_n));
  octant_reset_sync reset_rep   (.clk(rep_ring), .rst_n, .domain_rst_n(rep_rst_n));

  // TOGGLES FOR THE DETECTOR
  logic ref_toggle, feedback_toggle;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else            ref_toggle <= ~ref_toggle;

  always_ff @(posedge fb50 or negedge fb50_rst_n)
    if (!fb50_rst_n) feedback_toggle <= 1'b0;
    else             feedback_toggle <= ~feedback_toggle;

  // COUNTERS
  logic band_gate, ring_gate, replica_gate, ring_search_gate, track_gate;
  logic band_ack, ring_ack, replica_ack;
  logic band_ack_synced, ring_ack_synced, replica_ack_synced;
  logic [BAND_COUNT_WIDTH-1:0] band_count;
  logic [RING_COUNT_WIDTH-1:0] ring_count, replica_count;

  assign ring_gate    = ring_search_gate;
  assign replica_gate = ring_search_gate | track_gate;

  octant_counter #(.WIDTH(BAND_COUNT_WIDTH), .BOTH_EDGES(1'b0)) band_counter (
    .clk(fb100), .rst_n(fb100_rst_n), .gate(band_gate), .count(band_count), .ack(band_ack));
  octant_counter #(.WIDTH(RING_COUNT_WIDTH), .BOTH_EDGES(1'b1)) ring_counter (
    .clk(clk_ring), .rst_n(ring_rst_n), .gate(ring_gate), .count(ring_count), .ack(ring_ack));
  octant_counter #(.WIDTH(RING_COUNT_WIDTH), .BOTH_EDGES(1'b1)) replica_counter (
    .clk(rep_ring), .rst_n(rep_rst_n), .gate(replica_gate), .count(replica_count), .ack(replica_ack));

  octant_sync sync_band_ack    (.clk(clk_ref), .rst_n(ref_rst_n), .level(band_ack),    .synced(band_ack_synced));
  octant_sync sync_ring_ack    (.clk(clk_ref), .rst_n(ref_rst_n), .level(ring_ack),    .synced(ring_ack_synced));
  octant_sync sync_replica_ack (.clk(clk_ref), .rst_n(ref_rst_n), .level(replica_ack), .synced(replica_ack_synced));

  // DETECTOR
  logic measure, cp_request, inj_request;            // flops on clk_ref, into the detector's synchronisers
  logic measure_state, cp_request_state, inj_request_state;
  logic inj_override, cp_override, vt_override, inj_level, cp_level, vt_level;
  logic ref_lost, loss_toggle, pll_lock, ring_lock, holding;

  octant_detector #(.WINDOW(LOCK_WINDOW)) detector (
    .clk_ring, .rst_n(ring_rst_n), .ref_toggle, .feedback_toggle,
    .measure, .cp_request, .inj_request,
    .cp_override, .cp_level, .inj_override, .inj_level,
    .cp_en, .inj_en, .ref_lost, .loss_toggle, .pll_lock, .ring_lock, .holding);

  // DETECTOR INTO CLK_REF
  logic ref_lost_synced, loss_synced, loss_last, pll_lock_synced, ring_lock_synced, loss_event;

  octant_sync sync_ref_lost  (.clk(clk_ref), .rst_n(ref_rst_n), .level(ref_lost),    .synced(ref_lost_synced));
  octant_sync sync_loss      (.clk(clk_ref), .rst_n(ref_rst_n), .level(loss_toggle), .synced(loss_synced));
  octant_sync sync_pll_lock  (.clk(clk_ref), .rst_n(ref_rst_n), .level(pll_lock),    .synced(pll_lock_synced));
  octant_sync sync_ring_lock (.clk(clk_ref), .rst_n(ref_rst_n), .level(ring_lock),   .synced(ring_lock_synced));

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) loss_last <= 1'b0;
    else            loss_last <= loss_synced;

  assign loss_event = loss_synced ^ loss_last;

  // SEQUENCER
  logic power_down, restart, track_enable;
  logic band_done, ring_done, band_start, ring_start, search_abort, sequence_vt_force;
  logic done, lock_lost, sequence_locked;
  logic [3:0] state_code;

  octant_sequencer #(.WINDOW_CYCLES(LOCK_WINDOW)) sequencer (
    .clk(clk_ref), .rst_n(ref_rst_n), .power_down, .restart, .loss_event,
    .ref_lost(ref_lost_synced), .pll_lock(pll_lock_synced), .ring_lock(ring_lock_synced),
    .band_done, .ring_done, .band_start, .ring_start, .search_abort,
    .vt_force(sequence_vt_force), .cp_request(cp_request_state), .inj_request(inj_request_state),
    .measure(measure_state), .div_rstb,
    .locked(sequence_locked), .done, .cal_fail, .lock_lost, .state_code);

  // The requests are decoded from the state, and a state change can glitch them; a clk_ring edge
  // in a glitch would drop the pump or the lock windows, so they cross from flops.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) {measure, cp_request, inj_request} <= '0;
    else            {measure, cp_request, inj_request} <= {measure_state, cp_request_state, inj_request_state};

  // SEARCHES
  logic [3:0] band_trial;
  logic [5:0] ring_trial;
  logic [BAND_COUNT_WIDTH-1:0] band_result_count, band_result_aux;
  logic [RING_COUNT_WIDTH-1:0] main_result_count, replica_result_count;
  logic band_busy, ring_busy;

  octant_search #(
    .WIDTH(4), .COUNT_WIDTH(BAND_COUNT_WIDTH), .RISING(1'b0),
    .SAR_WINDOW(128), .FINAL_WINDOW(128), .SAR_TARGET(256), .FINAL_TARGET(256)
  ) band_search (
    .clk(clk_ref), .rst_n(ref_rst_n), .start(band_start), .abort(search_abort),
    .count(band_count), .aux_count('0), .ack(band_ack_synced), .gate(band_gate),
    .trial(band_trial), .busy(band_busy), .done(band_done),
    .result_count(band_result_count), .result_aux(band_result_aux));

  octant_search #(
    .WIDTH(6), .COUNT_WIDTH(RING_COUNT_WIDTH), .RISING(1'b1),
    .SAR_WINDOW(100), .FINAL_WINDOW(250), .SAR_TARGET(400), .FINAL_TARGET(1000)
  ) ring_search (
    .clk(clk_ref), .rst_n(ref_rst_n), .start(ring_start), .abort(search_abort),
    .count(ring_count), .aux_count(replica_count), .ack(ring_ack_synced | replica_ack_synced),
    .gate(ring_search_gate), .trial(ring_trial), .busy(ring_busy), .done(ring_done),
    .result_count(main_result_count), .result_aux(replica_result_count));

  // TRACKING
  logic ring_done_last, track_load;
  logic [5:0] track_code, track_replica_code;
  logic [RING_COUNT_WIDTH:0] target;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) ring_done_last <= 1'b0;
    else            ring_done_last <= ring_done;

  assign track_load = ring_done && !ring_done_last;

  octant_tracking #(
    .WIDTH(6), .COUNT_WIDTH(RING_COUNT_WIDTH), .WINDOW(250), .TARGET_800(1000),
    .DEADBAND(4), .MARGIN(2)
  ) tracking (
    .clk(clk_ref), .rst_n(ref_rst_n), .load(track_load), .load_code(ring_trial),
    .main_count(main_result_count), .replica_count(replica_result_count),
    .enable(sequence_locked && track_enable), .void_window(loss_event || ref_lost_synced),
    .count(replica_count), .ack(replica_ack_synced), .gate(track_gate),
    .code(track_code), .replica_code(track_replica_code), .target);

  // REGISTERS
  logic band_override, rcode_override, rcode_rep_override;
  logic [3:0] band_value;
  logic [5:0] rcode_value, rcode_rep_value;
  logic       icp_trim_override;
  logic [1:0] icp_trim_value;

  octant_registers registers (
    .clk(clk_ref), .rst_n(ref_rst_n), .sel, .we, .addr, .wdata, .rdata,
    .locked(sequence_locked && !ref_lost_synced), .ref_lost(ref_lost_synced), .done, .cal_fail, .pll_lock(pll_lock_synced),
    .ring_lock(ring_lock_synced), .lock_lost, .band, .rcode, .rcode_rep, .target, .state_code, .icp_trim,
    .power_down, .restart, .track_enable, .band_override, .rcode_override, .rcode_rep_override,
    .inj_override, .cp_override, .vt_override, .inj_level, .cp_level, .vt_level,
    .band_value, .rcode_value, .rcode_rep_value, .icp_trim_override, .icp_trim_value);

  // OUTPUTS
  assign band      = band_override      ? band_value      : band_trial;
  assign rcode     = rcode_override     ? rcode_value     : ring_done ? track_code : ring_trial;
  assign rcode_rep = rcode_rep_override ? rcode_rep_value : ring_done ? track_replica_code : ring_trial;
  assign vt_force  = vt_override        ? vt_level        : sequence_vt_force;
  assign pd        = power_down;

  // PUMP TRIM
  // One pump current step up on bands 0 to 3, which the slow capacitors pick, and two on band 11, where
  // the fast corner's lock lands low on the varactor (octant/rules.py icp_trim is the same table, with
  // its reason). Code 3 is reached by the register override alone.
  function automatic logic [1:0] pump_trim(input logic [3:0] code);
    if (code <= 4'd3)       pump_trim = 2'd1;
    else if (code == 4'd11) pump_trim = 2'd2;
    else                    pump_trim = 2'd0;
  endfunction

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n)             icp_trim <= pump_trim('0);
    else if (icp_trim_override) icp_trim <= icp_trim_value;
    else                        icp_trim <= pump_trim(band);

  // clk_ref stops with the reference, so the detector clears locked during an outage
  assign locked    = sequence_locked && !holding;
endmodule
