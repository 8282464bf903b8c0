// Reset for one clock domain: asserted at once, released at the domain's own edge.
module octant_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic domain_rst_n
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {domain_rst_n, meta} <= 2'b00;
    else        {domain_rst_n, meta} <= {meta, 1'b1};
endmodule
