// Edge counter of one divided clock over a window that the reference domain opens and closes.
module octant_counter #(
  parameter int WIDTH = 12,
  parameter bit BOTH_EDGES = 1'b1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             gate,   // from clk_ref, held for the window
  output logic [WIDTH-1:0] count,  // static once ack is low
  output logic             ack     // back to clk_ref through a synchroniser
);
  logic rise_meta, rise_gate, rise_last;
  logic fall_meta, fall_gate, fall_last;
  logic [WIDTH-1:0] rising, falling;

  // RISING EDGES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rise_last, rise_gate, rise_meta} <= 3'b000;
    else        {rise_last, rise_gate, rise_meta} <= {rise_gate, rise_meta, gate};

  // The first counted edge loads 1, so the count is the number of edges that sampled the gate high
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                        rising <= '0;
    else if (rise_gate && !rise_last)  rising <= WIDTH'(1);
    else if (rise_gate)                rising <= rising + WIDTH'(1);

  // FALLING EDGES
  // Own synchroniser, so the two halves of the window start half a cycle apart
  generate
    if (BOTH_EDGES) begin : both
      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {fall_last, fall_gate, fall_meta} <= 3'b000;
        else        {fall_last, fall_gate, fall_meta} <= {fall_gate, fall_meta, gate};

      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)                        falling <= '0;
        else if (fall_gate && !fall_last)  falling <= WIDTH'(1);
        else if (fall_gate)                falling <= falling + WIDTH'(1);
    end else begin : rising_only
      assign {fall_last, fall_gate, fall_meta} = 3'b000;
      assign falling = '0;
    end
  endgenerate

  // OUTPUTS
  assign count = rising + falling;
  assign ack   = rise_last | fall_last;
endmodule
