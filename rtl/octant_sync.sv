// Two-flop synchroniser for one level crossing into the clock of its destination.
module octant_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic level,
  output logic synced
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {synced, meta} <= 2'b00;
    else        {synced, meta} <= {meta, level};
endmodule
