// Register block on an 8-bit synchronous bus in the reference domain.
module octant_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sel,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,

  // STATUS IN
  input  logic        locked,
  input  logic        ref_lost,
  input  logic        done,
  input  logic        cal_fail,
  input  logic        pll_lock,
  input  logic        ring_lock,
  input  logic        lock_lost,
  input  logic [3:0]  band,
  input  logic [5:0]  rcode,
  input  logic [5:0]  rcode_rep,
  input  logic [12:0] target,
  input  logic [3:0]  state_code,
  input  logic [1:0]  icp_trim,

  // CONTROL OUT
  output logic        power_down,
  output logic        restart,        // one-cycle pulse
  output logic        track_enable,
  output logic        band_override,
  output logic        rcode_override,
  output logic        rcode_rep_override,
  output logic        inj_override,
  output logic        cp_override,
  output logic        vt_override,
  output logic        inj_level,
  output logic        cp_level,
  output logic        vt_level,
  output logic [3:0]  band_value,
  output logic [5:0]  rcode_value,
  output logic [5:0]  rcode_rep_value,
  output logic        icp_trim_override,
  output logic [1:0]  icp_trim_value
);
  // ADDRESSES
  localparam logic [3:0] CONTROL          = 4'h0;
  localparam logic [3:0] STATUS           = 4'h1;
  localparam logic [3:0] BAND             = 4'h2;
  localparam logic [3:0] RCODE            = 4'h3;
  localparam logic [3:0] RCODE_REP        = 4'h4;
  localparam logic [3:0] OVERRIDE_ENABLE  = 4'h5;
  localparam logic [3:0] OVERRIDE_LEVEL   = 4'h6;
  localparam logic [3:0] BAND_VALUE       = 4'h7;
  localparam logic [3:0] RCODE_VALUE      = 4'h8;
  localparam logic [3:0] RCODE_REP_VALUE  = 4'h9;
  localparam logic [3:0] TARGET_LOW       = 4'hA;
  localparam logic [3:0] TARGET_HIGH      = 4'hB;
  localparam logic [3:0] STATE            = 4'hC;
  localparam logic [3:0] ICP_TRIM         = 4'hD;
  localparam logic [3:0] ICP_TRIM_VALUE   = 4'hE;

  logic lost_sticky;
  logic write;
  assign write = sel && we;

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      power_down         <= 1'b0;
      restart            <= 1'b0;
      track_enable       <= 1'b1;
      band_override      <= 1'b0;
      rcode_override     <= 1'b0;
      rcode_rep_override <= 1'b0;
      inj_override       <= 1'b0;
      cp_override        <= 1'b0;
      vt_override        <= 1'b0;
      inj_level          <= 1'b0;
      cp_level           <= 1'b0;
      vt_level           <= 1'b0;
      band_value         <= '0;
      rcode_value        <= '0;
      rcode_rep_value    <= '0;
      icp_trim_override  <= 1'b0;
      icp_trim_value     <= '0;
      lost_sticky        <= 1'b0;
    end else begin
      restart <= write && addr == CONTROL && wdata[1];

      // set wins over a clear in the same cycle
      if (lock_lost) lost_sticky <= 1'b1;
      else if (write && addr == STATUS && wdata[3]) lost_sticky <= 1'b0;

      if (write)
        case (addr)
          CONTROL: {track_enable, power_down} <= {wdata[2], wdata[0]};
          OVERRIDE_ENABLE: {icp_trim_override, vt_override, cp_override, inj_override,
                            rcode_rep_override, rcode_override, band_override} <= wdata[6:0];
          OVERRIDE_LEVEL:  {vt_level, cp_level, inj_level} <= wdata[5:3];
          BAND_VALUE:      band_value      <= wdata[3:0];
          RCODE_VALUE:     rcode_value     <= wdata[5:0];
          RCODE_REP_VALUE: rcode_rep_value <= wdata[5:0];
          ICP_TRIM_VALUE:  icp_trim_value  <= wdata[1:0];
          default: ;
        endcase
    end

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else if (sel && !we)
      case (addr)
        CONTROL:         rdata <= {5'b0, track_enable, 1'b0, power_down};
        STATUS:          rdata <= {1'b0, ring_lock, pll_lock, cal_fail, lost_sticky, done, ref_lost, locked};
        BAND:            rdata <= {4'b0, band};
        RCODE:           rdata <= {2'b0, rcode};
        RCODE_REP:       rdata <= {2'b0, rcode_rep};
        OVERRIDE_ENABLE: rdata <= {1'b0, icp_trim_override, vt_override, cp_override, inj_override,
                                   rcode_rep_override, rcode_override, band_override};
        OVERRIDE_LEVEL:  rdata <= {2'b0, vt_level, cp_level, inj_level, 3'b0};
        BAND_VALUE:      rdata <= {4'b0, band_value};
        RCODE_VALUE:     rdata <= {2'b0, rcode_value};
        RCODE_REP_VALUE: rdata <= {2'b0, rcode_rep_value};
        TARGET_LOW:      rdata <= target[7:0];
        TARGET_HIGH:     rdata <= {3'b0, target[12:8]};
        STATE:           rdata <= {4'b0, state_code};
        ICP_TRIM:        rdata <= {6'b0, icp_trim};
        ICP_TRIM_VALUE:  rdata <= {6'b0, icp_trim_value};
        default:         rdata <= '0;
      endcase
endmodule
