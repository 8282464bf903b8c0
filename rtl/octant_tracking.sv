// Background tracking of the ring code from the replica ring's count.
module octant_tracking #(
  parameter int WIDTH       = 6,
  parameter int COUNT_WIDTH = 12,
  parameter int WINDOW      = 250,   // clk_ref cycles
  parameter int TARGET_800  = 1000,  // count of an 800 MHz ring over the window
  parameter int DEADBAND    = 4,     // 0.4 % of the 800 MHz count
  parameter int MARGIN      = 2,     // a neighbour must be nearer by this many counts
  parameter int SETTLE      = 4
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   load,           // ring search finished
  input  logic [WIDTH-1:0]       load_code,
  input  logic [COUNT_WIDTH-1:0] main_count,     // both rings at the chosen code, final window
  input  logic [COUNT_WIDTH-1:0] replica_count,
  input  logic                   enable,         // loop and ring locked
  input  logic                   void_window,    // loss of reference seen
  input  logic [COUNT_WIDTH-1:0] count,          // replica counter
  input  logic                   ack,
  output logic                   gate,
  output logic [WIDTH-1:0]       code,
  output logic [WIDTH-1:0]       replica_code,
  output logic [COUNT_WIDTH:0]   target
);
  localparam int TIMER_WIDTH = $clog2(WINDOW) + 1;
  localparam logic [WIDTH-1:0] TOP = '1;

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, CLOSING, DECIDING} state_t;

  state_t state;
  logic at_neighbour;
  logic voided;
  logic opened;
  logic [TIMER_WIDTH-1:0] timer;
  logic [COUNT_WIDTH:0] here_error;

  // TARGET
  // R0 + N800 - M0, held at zero if the rings differ by more than the 800 MHz count
  logic [COUNT_WIDTH+1:0] raw_target;
  assign raw_target = {2'b00, replica_count} + (COUNT_WIDTH+2)'(TARGET_800) - {2'b00, main_count};

  // ERRORS
  logic [COUNT_WIDTH:0] error;
  logic slow;
  assign slow  = {1'b0, count} < target;
  assign error = slow ? target - {1'b0, count} : {1'b0, count} - target;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      code         <= '0;
      replica_code <= '0;
      target       <= '0;
      gate         <= 1'b0;
      at_neighbour <= 1'b0;
      voided       <= 1'b1;
      opened       <= 1'b0;
      timer        <= '0;
      here_error   <= '0;
    end else begin
      // VOID FLAG
      // Sticky until the next window opens, so a window spanning an outage never decides
      if (void_window || !enable) voided <= 1'b1;

      if (load) begin
        code         <= load_code;
        replica_code <= load_code;
        target       <= raw_target[COUNT_WIDTH+1] ? '0 : raw_target[COUNT_WIDTH:0];
        at_neighbour <= 1'b0;
      end

      case (state)
        IDLE:
          if (enable && !void_window && !load) begin
            replica_code <= code;
            at_neighbour <= 1'b0;
            timer        <= TIMER_WIDTH'(SETTLE);
            state        <= SETTLING;
          end

        SETTLING:
          if (!enable) state <= IDLE;
          else if (timer != 0) timer <= timer - 1'b1;
          else if (!ack) begin
            gate   <= 1'b1;
            opened <= 1'b0;
            voided <= 1'b0;
            timer  <= TIMER_WIDTH'(WINDOW - 1);
            state  <= COUNTING;
          end

        COUNTING: begin
          if (ack) opened <= 1'b1;
          if (timer != 0) timer <= timer - 1'b1;
          else begin
            gate  <= 1'b0;
            state <= CLOSING;
          end
        end

        CLOSING:
          if (ack) opened <= 1'b1;
          else if (opened) state <= DECIDING;

        // DECISION
        default: begin
          timer <= TIMER_WIDTH'(SETTLE);
          state <= SETTLING;
          if (voided || void_window || !enable) begin
            replica_code <= code;
            at_neighbour <= 1'b0;
            state        <= IDLE;
          end else if (!at_neighbour) begin
            if (error > (COUNT_WIDTH+1)'(DEADBAND) && (slow ? code != TOP : code != 0)) begin
              here_error   <= error;
              replica_code <= slow ? code + 1'b1 : code - 1'b1;
              at_neighbour <= 1'b1;
            end
          end else begin
            if (error + (COUNT_WIDTH+1)'(MARGIN) <= here_error) code <= replica_code;
            else replica_code <= code;
            at_neighbour <= 1'b0;
          end
        end
      endcase
    end
endmodule
