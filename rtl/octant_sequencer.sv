// Start-up, closing, recovery and failure sequence of the clock, on clk_ref.
module octant_sequencer #(
  parameter int QUALIFY_CYCLES = 16,   // good reference periods before start
  parameter int BIAS_CYCLES    = 100,  // 2 us bias settling
  parameter int LOCK_CYCLES    = 500,  // 10 us for the loop to lock after closing
  parameter int RING_CYCLES    = 500,  // 10 us for ring lock after injection
  parameter int REALIGN_CYCLES = 2,    // feedback divider held in reset
  parameter int WINDOW_CYCLES  = 64    // the detector's lock window
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       power_down,
  input  logic       restart,
  input  logic       loss_event,   // a loss of reference happened since the last edge
  input  logic       ref_lost,
  input  logic       pll_lock,
  input  logic       ring_lock,
  input  logic       band_done,
  input  logic       ring_done,
  output logic       band_start,
  output logic       ring_start,
  output logic       search_abort,
  output logic       vt_force,
  output logic       cp_request,
  output logic       inj_request,
  output logic       measure,
  output logic       div_rstb,
  output logic       locked,
  output logic       done,
  output logic       cal_fail,
  output logic       lock_lost,    // pulse: lock left while locked
  output logic [3:0] state_code
);
  typedef enum logic [3:0] {
    QUALIFY  = 4'd0,
    BIAS     = 4'd1,
    SEARCH   = 4'd2,
    CLOSED   = 4'd3,
    INJECT   = 4'd4,
    LOCKED   = 4'd5,
    RECOVER  = 4'd6,
    REALIGN  = 4'd7,
    FAILED   = 4'd8,
    OFF      = 4'd9
  } state_t;

  state_t state;
  logic [9:0] timer;
  logic retried;
  logic unlocked;     // an unlock was handled as a loss since LOCKED was last reached
  logic researched;   // and the band has been searched again since
  logic pll_lock_last;
  // an unlock: pll_lock low past the window after its fall, which restores it after one bad window,
  // with four cycles for the crossing
  localparam int HOLD_CYCLES = WINDOW_CYCLES + 4;
  logic [$clog2(HOLD_CYCLES+1)-1:0] unlock_timer;

  assign state_code = 4'(state);
  assign locked     = state == LOCKED;
  assign cal_fail   = state == FAILED;
  assign lock_lost  = state == LOCKED && (loss_event || (pll_lock_last && !pll_lock));

  // UNLOCK
  // pll_lock held low for one lock window with the reference present, once the loop had locked
  logic unlock_watch, unlock;
  assign unlock_watch = (state == INJECT || state == LOCKED) && !pll_lock && !ref_lost;
  assign unlock       = unlock_watch && unlock_timer == ($clog2(HOLD_CYCLES+1))'(HOLD_CYCLES - 1);

  // DIVIDER RESET
  // A flop of its own, low exactly while the state is REALIGN
  logic realign_next;
  assign realign_next = !(power_down || restart || loss_event)
                     && ((state == RECOVER && !ref_lost && !pll_lock && timer == 10'd7)
                      || (state == REALIGN && timer != 10'(REALIGN_CYCLES - 1)));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) div_rstb <= 1'b1;
    else        div_rstb <= !realign_next;

  // OUTPUTS BY STATE
  always_comb begin
    vt_force    = 1'b1;
    cp_request  = 1'b0;
    inj_request = 1'b0;
    measure     = 1'b0;
    case (state)
      CLOSED:  begin vt_force = 1'b0; cp_request = 1'b1; measure = 1'b1; end
      INJECT,
      LOCKED:  begin vt_force = 1'b0; cp_request = 1'b1; measure = 1'b1; inj_request = 1'b1; end
      RECOVER,
      REALIGN: vt_force = 1'b0;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= QUALIFY;
      timer         <= '0;
      retried       <= 1'b0;
      unlocked      <= 1'b0;
      researched    <= 1'b0;
      unlock_timer  <= '0;
      done          <= 1'b0;
      band_start    <= 1'b0;
      ring_start    <= 1'b0;
      search_abort  <= 1'b0;
      pll_lock_last <= 1'b0;
    end else begin
      band_start    <= 1'b0;
      ring_start    <= 1'b0;
      search_abort  <= 1'b0;
      pll_lock_last <= pll_lock;
      unlock_timer  <= unlock_watch && !unlock ? unlock_timer + 1'b1 : '0;

      if (power_down || restart) begin
        if (power_down) state <= OFF;
        else            state <= QUALIFY;
        timer        <= '0;
        retried      <= 1'b0;
        unlocked     <= 1'b0;
        researched   <= 1'b0;
        done         <= 1'b0;
        search_abort <= 1'b1;
      end else if (loss_event && (state == QUALIFY || state == BIAS || state == SEARCH)) begin
        // open loop: the searches start again from the band search
        state        <= QUALIFY;
        timer        <= '0;
        retried      <= 1'b0;
        unlocked     <= 1'b0;
        researched   <= 1'b0;
        search_abort <= 1'b1;
      end else if (loss_event && (state == CLOSED || state == INJECT || state == LOCKED
                                 || state == RECOVER || state == REALIGN)) begin
        // closed loop: codes held, divider realigned on the reference's return
        state <= RECOVER;
        timer <= '0;
        if (!ring_done) ring_start <= 1'b1;
      end else if (unlock && !unlocked) begin
        // the first unlock is handled as a loss: pump and injection off, codes held, recovery
        state    <= RECOVER;
        timer    <= '0;
        unlocked <= 1'b1;
      end else if (unlock || (state == CLOSED && !pll_lock && timer == 10'(LOCK_CYCLES - 1))) begin
        // FAILURE
        // a second failure after an unlock searches the band again, with the retry rule afresh;
        // otherwise the band search is repeated once, then FAILED
        timer <= '0;
        if (unlocked && !researched) begin
          researched <= 1'b1;
          retried    <= 1'b0;
          band_start <= 1'b1;
          state      <= SEARCH;
        end else if (!retried) begin
          retried    <= 1'b1;
          band_start <= 1'b1;
          state      <= SEARCH;
        end else state <= FAILED;
      end else begin
        case (state)
          OFF: state <= QUALIFY;

          QUALIFY:
            if (ref_lost) timer <= '0;
            else if (timer == 10'(QUALIFY_CYCLES - 1)) begin
              timer <= '0;
              state <= BIAS;
            end else timer <= timer + 1'b1;

          BIAS:
            if (timer == 10'(BIAS_CYCLES - 1)) begin
              timer      <= '0;
              band_start <= 1'b1;
              ring_start <= 1'b1;
              state      <= SEARCH;
            end else timer <= timer + 1'b1;

          SEARCH:
            if (band_done && !band_start) begin
              timer <= '0;
              state <= CLOSED;
            end

          // LOOP CLOSED
          // the lock time-out runs only while the loop is unlocked
          CLOSED:
            if (pll_lock && ring_done) begin
              timer <= '0;
              state <= INJECT;
            end else if (!pll_lock) timer <= timer + 1'b1;

          // injection on PLL lock alone, ring lock confirmed after
          INJECT:
            if (ring_lock) begin
              done       <= 1'b1;
              unlocked   <= 1'b0;
              researched <= 1'b0;
              state      <= LOCKED;
            end else if (timer == 10'(RING_CYCLES - 1)) state <= FAILED;
            else timer <= timer + 1'b1;

          LOCKED: ;

          // RECOVERY
          // lock windows cleared before the divider is realigned
          RECOVER:
            if (ref_lost || pll_lock) timer <= '0;
            else if (timer == 10'd7) begin
              timer <= '0;
              state <= REALIGN;
            end else timer <= timer + 1'b1;

          REALIGN:
            if (timer == 10'(REALIGN_CYCLES - 1)) begin
              timer <= '0;
              state <= CLOSED;
            end else timer <= timer + 1'b1;

          default: ;
        endcase
      end
    end
endmodule
