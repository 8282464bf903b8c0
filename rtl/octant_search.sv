// Successive-approximation code search that ends on the nearer of the crossing's two codes.
module octant_search #(
  parameter int WIDTH        = 4,
  parameter int COUNT_WIDTH  = 12,
  parameter bit RISING       = 1'b0,  // frequency rises with code
  parameter int SAR_WINDOW   = 128,   // clk_ref cycles
  parameter int FINAL_WINDOW = 128,
  parameter int SAR_TARGET   = 256,   // counts of the target frequency
  parameter int FINAL_TARGET = 256,
  parameter int SETTLE       = 4
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,      // restarts from the top bit
  input  logic                   abort,
  input  logic [COUNT_WIDTH-1:0] count,
  input  logic [COUNT_WIDTH-1:0] aux_count,  // a second counter on the same gate
  input  logic                   ack,        // counter's handshake, synchronised
  output logic                   gate,
  output logic [WIDTH-1:0]       trial,
  output logic                   busy,
  output logic                   done,
  output logic [COUNT_WIDTH-1:0] result_count,
  output logic [COUNT_WIDTH-1:0] result_aux
);
  localparam int TIMER_WIDTH = $clog2(SAR_WINDOW > FINAL_WINDOW ? SAR_WINDOW : FINAL_WINDOW) + 1;
  localparam logic [WIDTH-1:0] TOP = '1;

  typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, CLOSING, DECIDING, FINISHED} state_t;
  typedef enum logic [1:0] {SAR, CHOSEN, NEIGHBOUR} step_t;

  state_t state;
  step_t step;
  logic [WIDTH-1:0] code;
  logic [$clog2(WIDTH+1)-1:0] bit_index;
  logic [TIMER_WIDTH-1:0] timer;
  logic opened;
  logic [COUNT_WIDTH-1:0] chosen_count, chosen_aux;

  // DECISIONS
  logic sar_toward, final_toward, neighbour_nearer;
  logic [COUNT_WIDTH:0] chosen_error, neighbour_error;

  function automatic logic [COUNT_WIDTH:0] distance(input logic [COUNT_WIDTH-1:0] value, input int target);
    logic [COUNT_WIDTH:0] wide_target;
    wide_target = (COUNT_WIDTH+1)'(target);
    return ({1'b0, value} > wide_target) ? {1'b0, value} - wide_target : wide_target - {1'b0, value};
  endfunction

  // toward: the next higher code moves the frequency toward the target
  assign sar_toward       = RISING ? (count <= COUNT_WIDTH'(SAR_TARGET))   : (count > COUNT_WIDTH'(SAR_TARGET));
  assign final_toward     = RISING ? (count <= COUNT_WIDTH'(FINAL_TARGET)) : (count > COUNT_WIDTH'(FINAL_TARGET));
  assign chosen_error     = distance(chosen_count, FINAL_TARGET);
  assign neighbour_error  = distance(count, FINAL_TARGET);
  assign neighbour_nearer = neighbour_error < chosen_error;  // a tie keeps the SAR's code

  assign busy = state != IDLE && state != FINISHED;
  assign done = state == FINISHED;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      step         <= SAR;
      code         <= '0;
      trial        <= '0;
      bit_index    <= '0;
      timer        <= '0;
      gate         <= 1'b0;
      opened       <= 1'b0;
      chosen_count <= '0;
      chosen_aux   <= '0;
      result_count <= '0;
      result_aux   <= '0;
    end else if (start) begin
      state     <= SETTLING;
      step      <= SAR;
      code      <= '0;
      bit_index <= ($clog2(WIDTH+1))'(WIDTH - 1);
      trial     <= WIDTH'(1) << (WIDTH - 1);
      timer     <= TIMER_WIDTH'(SETTLE);
      gate      <= 1'b0;
    end else if (abort) begin
      state <= IDLE;
      gate  <= 1'b0;
    end else begin
      case (state)
        // SETTLE AND OPEN
        SETTLING:
          if (timer != 0) timer <= timer - 1'b1;
          else if (!ack) begin
            gate   <= 1'b1;
            opened <= 1'b0;
            timer  <= TIMER_WIDTH'((step == SAR ? SAR_WINDOW : FINAL_WINDOW) - 1);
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

        // counts are static once the counter has seen the gate low
        CLOSING: begin
          if (ack) opened <= 1'b1;
          else if (opened) state <= DECIDING;
        end

        DECIDING: begin
          timer <= TIMER_WIDTH'(SETTLE);
          state <= SETTLING;
          case (step)
            SAR: begin
              if (sar_toward) code <= trial;
              if (bit_index == 0) begin
                step  <= CHOSEN;
                trial <= sar_toward ? trial : code;
              end else begin
                bit_index <= bit_index - 1'b1;
                trial     <= (sar_toward ? trial : code) | (WIDTH'(1) << (bit_index - 1'b1));
              end
            end

            CHOSEN: begin
              chosen_count <= count;
              chosen_aux   <= aux_count;
              if (final_toward && code != TOP) begin
                step  <= NEIGHBOUR;
                trial <= code + 1'b1;
              end else if (!final_toward && code != 0) begin
                step  <= NEIGHBOUR;
                trial <= code - 1'b1;
              end else begin
                result_count <= count;
                result_aux   <= aux_count;
                state        <= FINISHED;
              end
            end

            default: begin
              if (neighbour_nearer) begin
                code         <= trial;
                result_count <= count;
                result_aux   <= aux_count;
              end else begin
                trial        <= code;
                result_count <= chosen_count;
                result_aux   <= chosen_aux;
              end
              state <= FINISHED;
            end
          endcase
        end

        default: ;
      endcase
    end
endmodule
