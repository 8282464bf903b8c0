// Lock and loss-of-reference detector in the divided ring's domain, with the pump and injection enables.
module octant_detector #(
  parameter int WINDOW  = 64,  // reference periods a lock window
  parameter int SILENCE = 8    // clk_ring cycles without a reference toggle: 4 periods at 100 MHz
) (
  input  logic clk_ring,
  input  logic rst_n,
  input  logic ref_toggle,     // toggled by every rising edge of clk_ref
  input  logic feedback_toggle,// toggled by every rising edge of fb50
  input  logic measure,        // from clk_ref: lock windows run
  input  logic cp_request,
  input  logic inj_request,
  input  logic cp_override,
  input  logic cp_level,
  input  logic inj_override,
  input  logic inj_level,
  output logic cp_en,
  output logic inj_en,
  output logic ref_lost,
  output logic loss_toggle,    // changes at every loss, read as an event in clk_ref
  output logic pll_lock,
  output logic ring_lock,
  output logic holding         // from a loss until clk_ref has withdrawn the pump
);
  localparam int COUNT_WIDTH = $clog2(4 * WINDOW);

  // CROSSINGS
  logic ref_synced, ref_last, feedback_synced, feedback_last;
  logic measure_synced, cp_synced, inj_synced;
  logic cp_override_synced, cp_level_synced, inj_override_synced, inj_level_synced;

  octant_sync sync_ref          (.clk(clk_ring), .rst_n, .level(ref_toggle),      .synced(ref_synced));
  octant_sync sync_feedback     (.clk(clk_ring), .rst_n, .level(feedback_toggle), .synced(feedback_synced));
  octant_sync sync_measure      (.clk(clk_ring), .rst_n, .level(measure),         .synced(measure_synced));
  octant_sync sync_cp           (.clk(clk_ring), .rst_n, .level(cp_request),      .synced(cp_synced));
  octant_sync sync_inj          (.clk(clk_ring), .rst_n, .level(inj_request),     .synced(inj_synced));
  octant_sync sync_cp_override  (.clk(clk_ring), .rst_n, .level(cp_override),     .synced(cp_override_synced));
  octant_sync sync_cp_level     (.clk(clk_ring), .rst_n, .level(cp_level),        .synced(cp_level_synced));
  octant_sync sync_inj_override (.clk(clk_ring), .rst_n, .level(inj_override),    .synced(inj_override_synced));
  octant_sync sync_inj_level    (.clk(clk_ring), .rst_n, .level(inj_level),       .synced(inj_level_synced));

  logic ref_edge, feedback_edge;
  assign ref_edge      = ref_synced ^ ref_last;
  assign feedback_edge = feedback_synced ^ feedback_last;

  always_ff @(posedge clk_ring or negedge rst_n)
    if (!rst_n) {ref_last, feedback_last} <= 2'b00;
    else        {ref_last, feedback_last} <= {ref_synced, feedback_synced};

  // LOSS OF REFERENCE
  logic [$clog2(SILENCE+1)-1:0] silence;

  always_ff @(posedge clk_ring or negedge rst_n)
    if (!rst_n) begin
      silence     <= '0;
      ref_lost    <= 1'b0;
      loss_toggle <= 1'b0;
    end else if (ref_edge) begin
      silence  <= '0;
      ref_lost <= 1'b0;
    end else if (silence != ($clog2(SILENCE+1))'(SILENCE)) begin
      silence <= silence + 1'b1;
      if (silence == ($clog2(SILENCE+1))'(SILENCE - 1)) begin
        ref_lost    <= 1'b1;
        loss_toggle <= ~loss_toggle;
      end
    end

  // PLL LOCK
  // fb50 against the reference over two windows of WINDOW reference periods, +/-1; once locked, one
  // failed window drops pll_lock and the next passing window restores it, so only a fall that outlasts
  // a window is an unlock
  logic [COUNT_WIDTH-1:0] ref_count, feedback_count, feedback_total;
  logic first_pass, pll_running, slipped;

  assign feedback_total = feedback_count + COUNT_WIDTH'(feedback_edge);

  always_ff @(posedge clk_ring or negedge rst_n)
    if (!rst_n) begin
      ref_count      <= '0;
      feedback_count <= '0;
      first_pass     <= 1'b0;
      slipped        <= 1'b0;
      pll_running    <= 1'b0;
      pll_lock       <= 1'b0;
    end else if (!measure_synced || ref_lost) begin
      ref_count      <= '0;
      feedback_count <= '0;
      first_pass     <= 1'b0;
      slipped        <= 1'b0;
      pll_running    <= 1'b0;
      pll_lock       <= 1'b0;
    end else if (!pll_running) begin
      // windows start at a reference edge
      pll_running <= ref_edge;
    end else if (ref_edge && ref_count == COUNT_WIDTH'(WINDOW - 1)) begin
      ref_count      <= '0;
      feedback_count <= '0;
      if (feedback_total >= COUNT_WIDTH'(WINDOW - 1) && feedback_total <= COUNT_WIDTH'(WINDOW + 1)) begin
        first_pass <= 1'b1;
        slipped    <= 1'b0;
        if (first_pass || slipped) pll_lock <= 1'b1;
      end else begin
        first_pass <= 1'b0;
        slipped    <= pll_lock;
        pll_lock   <= 1'b0;
      end
    end else begin
      ref_count      <= ref_count + COUNT_WIDTH'(ref_edge);
      feedback_count <= feedback_total;
    end

  // RING LOCK
  // clk_ring cycles over WINDOW fb50 periods against the 2 * WINDOW periods of fb100, +/-1
  logic [COUNT_WIDTH-1:0] window_edges, ring_cycles;
  logic ring_running;

  always_ff @(posedge clk_ring or negedge rst_n)
    if (!rst_n) begin
      window_edges <= '0;
      ring_cycles  <= '0;
      ring_running <= 1'b0;
      ring_lock    <= 1'b0;
    end else if (!inj_en || !pll_lock) begin
      window_edges <= '0;
      ring_cycles  <= '0;
      ring_running <= 1'b0;
      ring_lock    <= 1'b0;
    end else if (!ring_running) begin
      ring_running <= feedback_edge;
    end else if (feedback_edge && window_edges == COUNT_WIDTH'(WINDOW - 1)) begin
      window_edges <= '0;
      ring_cycles  <= '0;
      ring_lock    <= ring_cycles + 1'b1 >= COUNT_WIDTH'(2 * WINDOW - 1)
                   && ring_cycles + 1'b1 <= COUNT_WIDTH'(2 * WINDOW + 1);
    end else begin
      window_edges <= window_edges + COUNT_WIDTH'(feedback_edge);
      ring_cycles  <= ring_cycles + 1'b1;
    end

  // ENABLES
  // After a loss each enable stays off until clk_ref has withdrawn its request
  logic cp_blocked, inj_blocked;

  always_ff @(posedge clk_ring or negedge rst_n)
    if (!rst_n) begin
      cp_blocked  <= 1'b0;
      inj_blocked <= 1'b0;
      cp_en       <= 1'b0;
      inj_en      <= 1'b0;
    end else begin
      cp_blocked  <= ref_lost || (cp_blocked && cp_synced);
      inj_blocked <= ref_lost || (inj_blocked && inj_synced);
      cp_en       <= cp_override_synced ? cp_level_synced
                   : cp_synced && !ref_lost && !cp_blocked;
      inj_en      <= inj_override_synced ? inj_level_synced
                   : inj_synced && !ref_lost && !inj_blocked;
    end

  assign holding = ref_lost || cp_blocked;
endmodule
