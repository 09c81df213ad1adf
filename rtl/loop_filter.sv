// Proportional-integral bang-bang loop filter with gear shifting.
// On every update edge the detector's decision becomes d = +1 (early low) or -1,
// the code I + beta*d goes to the modulator and I moves by alpha*d, both
// saturating in 8.16 fixed point. Gears step from acquisition (beta 16, alpha 1)
// to tracking with alpha/beta^2 = 1/256 held, either when the lock detector
// allows it or, in timed mode, after a fixed number of updates.
module loop_filter #(
  parameter int MIN_DWELL = 64,
  parameter int TIMEOUT   = 2048
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        early,
  input  logic        advance,
  input  logic        timed,
  input  logic [7:0]  gear_length,
  input  logic [23:0] tracking_beta,
  input  logic [23:0] tracking_alpha,
  input  logic        load,
  input  logic [1:0]  load_gear,
  input  logic [6:0]  load_band,
  input  logic [23:0] load_i,
  output logic [23:0] code,
  output logic [23:0] integ,
  output logic [6:0]  band,
  output logic [1:0]  gear,
  output logic        decision,
  output logic        gear_timeout
);

  localparam logic [23:0] MID_SCALE = 24'h80_0000;
  localparam logic [6:0]  MID_BAND  = 7'd64;
  localparam logic [1:0]  TRACKING  = 2'd3;

  localparam int DWELL_BITS = $clog2(TIMEOUT) + 1;

  logic [23:0] beta;
  logic [23:0] alpha;
  logic [1:0]  gear_next;
  logic [DWELL_BITS-1:0] dwell;
  logic [DWELL_BITS-1:0] dwell_next;
  logic        dwell_done;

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
      default: begin beta = tracking_beta; alpha = tracking_alpha; end
    endcase
  end

  // A load bypasses the proportional term, so the fine code at the load edge
  // is the loaded value itself.
  assign code = load ? load_i : nudge(integ, beta, early);

  // Gear sequencing
  // The update at the advancing edge still uses the old gear, so comparing the
  // dwell with the length minus one gives every gear exactly that many updates.
  always_comb begin
    if (timed)
      dwell_done = dwell + 1'b1 >= DWELL_BITS'(gear_length);
    else
      dwell_done = advance && dwell >= DWELL_BITS'(MIN_DWELL - 1);

    gear_next = gear;
    if (load)
      gear_next = load_gear;
    else if (run && gear != TRACKING && dwell_done)
      gear_next = gear + 2'd1;

    dwell_next = dwell;
    if (load || gear_next != gear)
      dwell_next = '0;
    else if (run && dwell != DWELL_BITS'(TIMEOUT))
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
      gear  <= gear_next;
      dwell <= dwell_next;
      if (load) begin
        integ <= load_i;
        band  <= load_band;
      end else if (run) begin
        integ    <= nudge(integ, alpha, early);
        decision <= early;
      end
      // Timed gears are meant to be held as long as asked, so they never time out
      gear_timeout <= !timed && gear_next != TRACKING && dwell_next == DWELL_BITS'(TIMEOUT);
    end
  end

endmodule
