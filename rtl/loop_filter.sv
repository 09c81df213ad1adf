// Proportional-integral bang-bang loop filter with gear shifting.
// Every rising reference edge turns the detector's decision into d = +1 or -1,
// presents code = I + beta*d to the modulator and moves the integral path I by
// alpha*d, both saturating in 8.16 fixed point. The gear sets beta and alpha and
// steps from fast acquisition to tracking when the lock detector asks for it,
// and a preset mode lets a testbench load I, the band and the gear directly.
module loop_filter #(
  parameter int MIN_DWELL = 64,
  parameter int TIMEOUT   = 2048
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        early,
  input  logic        advance,
  input  logic        preset_mode,
  input  logic        preset_load,
  input  logic [1:0]  preset_gear,
  input  logic [5:0]  preset_band,
  input  logic [23:0] preset_i,
  output logic [23:0] code,
  output logic [23:0] integ,
  output logic [5:0]  band,
  output logic [1:0]  gear,
  output logic        decision,
  output logic        gear_timeout
);

  localparam logic [23:0] MID_SCALE = 24'h80_0000;
  localparam logic [5:0]  MID_BAND  = 6'd32;
  localparam logic [1:0]  TRACKING  = 2'd3;

  localparam int DWELL_BITS = $clog2(TIMEOUT) + 1;

  logic [23:0] beta;
  logic [23:0] alpha;
  logic [23:0] integ_next;
  logic [1:0]  gear_next;
  logic [DWELL_BITS-1:0] dwell;
  logic [DWELL_BITS-1:0] dwell_next;

  // Add or subtract with clamping at both rails
  function automatic logic [23:0] nudge(input logic [23:0] base,
                                        input logic [23:0] step,
                                        input logic        down);
    logic [24:0] sum;
    if (down) begin
      sum = {1'b0, base} - {1'b0, step};
      nudge = sum[24] ? 24'h00_0000 : sum[23:0];
    end else begin
      sum = {1'b0, base} + {1'b0, step};
      nudge = sum[24] ? 24'hFF_FFFF : sum[23:0];
    end
  endfunction

  // Gains in 2^-16 fine LSB
  always_comb begin
    case (gear)
      2'd0:    begin beta = 24'h10_0000; alpha = 24'h01_0000; end
      2'd1:    begin beta = 24'h04_0000; alpha = 24'h00_1000; end
      2'd2:    begin beta = 24'h01_0000; alpha = 24'h00_0100; end
      default: begin beta = 24'h00_2000; alpha = 24'h00_0004; end
    endcase
  end

  // Proportional and integral paths
  // A preset load bypasses the proportional term so that the fine code at the
  // load edge already reflects the loaded value.
  assign code       = preset_load ? preset_i : nudge(integ, beta, early);
  assign integ_next = preset_load ? preset_i
                    : enable      ? nudge(integ, alpha, early)
                    : integ;

  // Gear sequencing
  // The update at the advancing edge still uses the old gear, so comparing the
  // dwell with MIN_DWELL - 1 gives every gear at least MIN_DWELL updates. In
  // preset mode a new gear waits for a decision reversal, so the shift lands
  // where the phase crosses balance, not at the far end of a limit cycle.
  always_comb begin
    gear_next = gear;
    if (preset_load)
      gear_next = preset_gear;
    else if (preset_mode) begin
      if (early != decision)
        gear_next = preset_gear;
    end
    else if (enable && advance && gear != TRACKING && dwell >= DWELL_BITS'(MIN_DWELL - 1))
      gear_next = gear + 2'd1;

    dwell_next = dwell;
    if (preset_load || gear_next != gear)
      dwell_next = '0;
    else if (enable && dwell != DWELL_BITS'(TIMEOUT))
      dwell_next = dwell + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ        <= MID_SCALE;
      band         <= MID_BAND;
      gear         <= 2'd0;
      dwell        <= '0;
      decision     <= 1'b0;
      gear_timeout <= 1'b0;
    end else begin
      integ    <= integ_next;
      gear     <= gear_next;
      dwell    <= dwell_next;
      decision <= early;
      if (preset_load)
        band <= preset_band;
      // Held gears in preset mode are intended, so they never time out.
      gear_timeout <= !preset_mode && gear_next != TRACKING
                      && dwell_next == DWELL_BITS'(TIMEOUT);
    end
  end

endmodule
