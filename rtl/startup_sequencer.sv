// Start-up, calibration and service sequencing of the loop.
// After reset the first enable runs the DCO for RAIL_SETTLE cycles with the
// regulator's reference filter bypassed, then opens the bypass until the next
// reset. Each factor then gets a band and a fine search, the loop closes with the
// DCO and the counters released on one reference edge, and the settled band and
// I are stored. A fine result beyond the hop rails is searched once more in the
// neighbouring band, and the result nearer mid-scale is kept. The first factor
// whose I can also reach a neighbouring band is locked there as well, and the
// difference of the two values of I becomes the band-hop offset. In service a
// factor change loads the target's stored codes corrected for drift and
// restarts the filter in gear 1, or in acquisition when the correction exceeds
// 2 LSB. After such a coarse change, with factors 8 and 16 stored, we hold the
// landed code and count feedback edges against the reference until the first
// missing or extra edge, whose timing gives the code's remaining error, and the
// loop then closes from the corrected code as at calibration. A band hop
// restarts the filter in gear 1 or in gear 0 if it was there. A loss of lock
// re-searches the active factor and leaves the stored codes alone, and a
// recalibration asked for while busy waits its turn.
module startup_sequencer #(
  parameter int RETRIES        = 2,
  parameter int SWITCH_TIMEOUT = 255,
  parameter int RAIL_SETTLE    = 512,
  parameter logic [1:0] CLOSE_GEAR  = 2'd0,
  parameter logic [1:0] RELOCK_GEAR = 2'd1,
  parameter logic [23:0] OFFSET_DEFAULT = 24'h87_0000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] edges,

  // Control
  input  logic        enable,
  input  logic [2:0]  factor,
  input  logic        recalibrate,
  input  logic        preset_mode,
  input  logic [1:0]  preset_gear,
  input  logic        skip_cal,
  input  logic [6:0]  preset_band,
  input  logic [23:0] preset_i,

  // Calibration memory access
  input  logic [2:0]  cal_index,
  input  logic        cal_write,
  input  logic [2:0]  cal_windex,
  input  logic [6:0]  cal_wband,
  input  logic [23:0] cal_wi,
  output logic [6:0]  cal_rband,
  output logic [23:0] cal_ri,
  output logic        cal_rvalid,

  // Status
  input  logic        lol_clear,
  input  logic        hops_clear,
  output logic        locked,
  output logic        lol,
  output logic        cal_done,
  output logic [5:0]  cal_errors,
  output logic        busy,
  output logic [2:0]  factor_active,
  output logic [7:0]  hops,
  output logic        offset_measured,
  output logic        recalibrate_pending,

  // DCO and counters
  output logic        dco_en,
  output logic        div_rst,
  output logic        rail_bypass,
  output logic [3:0]  p,
  output logic [1:0]  s,
  output logic [1:0]  source,
  output logic [6:0]  search_band,

  // Searches
  output logic        band_start,
  input  logic        band_done,
  input  logic        band_saturated,
  input  logic [6:0]  band_result,
  output logic        fine_start,
  input  logic        fine_done,
  input  logic [7:0]  fine_result,

  // Loop filter
  output logic        filter_load,
  output logic        load_keep_run,
  output logic [1:0]  load_gear,
  output logic [6:0]  load_band,
  output logic [23:0] load_i,
  output logic        filter_run,
  output logic        filter_timed,
  input  logic [23:0] integ,
  input  logic [6:0]  band,
  input  logic [1:0]  gear,
  input  logic        gear_timeout,
  input  logic        following,

  // Lock detector
  output logic        detector_restart,
  output logic        detector_active,
  output logic        detector_armed,
  output logic        hop_enable,
  output logic        hop_applied,
  output logic        hop_applied_up,
  output logic [23:0] hop_applied_i,
  output logic        offset_load,
  output logic [23:0] offset_value,
  input  logic        freq_lock,
  input  logic        balanced,
  input  logic        reversing,
  input  logic        miscount,
  input  logic        hop_request,
  input  logic        hop_up,
  input  logic        no_band,
  input  logic [23:0] offset,

  // Factor switch
  output logic        switch_request,
  output logic [3:0]  switch_p,
  output logic [1:0]  switch_s,
  output logic [6:0]  switch_band,
  output logic [7:0]  switch_fine,
  input  logic        switch_done
);

  typedef enum logic [4:0] {
    IDLE, RAIL, PRESET_RUN, PREPARE, SEARCH_BAND, SEARCH_FINE, CLOSE, RELEASE, LOCK,
    OFFSET_HOP, OFFSET_LOCK, NEXT, ENTER, SERVICE, DRIFT, SCALE, CORRECT,
    NORMALIZE, HOP, SWITCH, OPEN, LAND, MULTIPLY, PARKED
  } state_t;

  localparam logic [1:0] SOURCE_LOOP = 2'd0;
  localparam logic [1:0] SOURCE_BAND = 2'd1;
  localparam logic [1:0] SOURCE_FINE = 2'd2;
  localparam logic [1:0] TRACKING    = 2'd3;

  localparam logic signed [39:0] RAIL_LOW  = 40'sh20_0000;
  localparam logic signed [39:0] RAIL_HIGH = 40'shE0_0000;
  localparam logic signed [39:0] TOP       = 40'shFF_FFFF;
  localparam logic signed [39:0] QUIET     = 40'sh02_0000;
  localparam logic [6:0]         OPEN_LIMIT = 7'd80;

  state_t      state;
  state_t      after_release;
  state_t      after_switch;
  logic [2:0]  cal_factor;
  logic [1:0]  attempts;
  logic        single;
  logic        offset_pending;
  logic [5:0]  cal_valid;
  logic [6:0]  cal_band [6];
  logic [23:0] cal_i [6];
  logic [6:0]  close_band;
  logic [23:0] close_i;
  logic [1:0]  close_gear;
  logic [2:0]  target_factor;
  logic [6:0]  target_band;
  logic signed [39:0] target_i;
  logic [1:0]  target_gear;
  logic        target_hop;
  logic        target_band_hop;
  logic        target_up;
  logic signed [39:0] drift;
  logic signed [39:0] scaled;
  logic signed [8:0]  band_change;
  logic signed [39:0] band_product;
  logic signed [39:0] drift_next;
  logic signed [39:0] sixteenth_next;
  logic signed [39:0] scaled_next;
  logic signed [39:0] scale_base;
  logic signed [39:0] scale_part;
  logic               scale_minus;
  logic signed [39:0] mul_a;
  logic [15:0]        mul_b;
  logic signed [55:0] mul_acc;
  logic signed [55:0] mul_next;
  logic [1:0]         mul_left;
  state_t             after_multiply;
  logic signed [39:0] correction;
  logic [23:0] cal_step;
  logic        closing;
  logic        open_ready;
  logic [1:0]  open_lead;
  logic [6:0]  open_cycles;
  logic [11:0] open_expected;
  logic [11:0] open_slip;
  logic        open_moved;
  logic        open_missed;
  logic               neighbour_up;
  logic signed [39:0] neighbour_i;
  logic [23:0]        measured_step;
  logic [7:0]  switch_timer;
  logic        lock_good;
  logic        lock_failed;
  logic        lost;
  logic        factor_ok;
  logic        recalibration;
  logic        calibration;
  logic        locked_flag;
  logic        hop_in_lock;
  logic        switch_expired;
  logic        running;
  logic        prepared;
  logic [23:0] target_code;
  logic        rail_retried;
  logic [$clog2(RAIL_SETTLE)-1:0] rail_count;
  logic [6:0]  first_band;
  logic [7:0]  first_fine;
  logic        fine_low;
  logic        fine_high;
  logic        second_nearer;

  // Factor table: N = 2P + S
  function automatic logic [3:0] p_of(input logic [2:0] f);
    case (f)
      3'd0, 3'd1: p_of = 4'd4;
      3'd2:       p_of = 4'd5;
      3'd3:       p_of = 4'd6;
      3'd4:       p_of = 4'd7;
      default:    p_of = 4'd8;
    endcase
  endfunction

  function automatic logic [1:0] s_of(input logic [2:0] f);
    s_of = f == 3'd1 ? 2'd1 : 2'd0;
  endfunction

  function automatic logic [4:0] n_of(input logic [2:0] f);
    n_of = {p_of(f), 1'b0} + 5'(s_of(f));
  endfunction

  // 2^16 / N, rounded
  function automatic logic [13:0] reciprocal_of(input logic [2:0] f);
    case (f)
      3'd0:    reciprocal_of = 14'd8192;
      3'd1:    reciprocal_of = 14'd7282;
      3'd2:    reciprocal_of = 14'd6554;
      3'd3:    reciprocal_of = 14'd5461;
      3'd4:    reciprocal_of = 14'd4681;
      default: reciprocal_of = 14'd4096;
    endcase
  endfunction

  // 2^16 / (j + 2.5), rounded, for the first slip seen j cycles into the open run
  function automatic logic [15:0] run_reciprocal(input logic [6:0] j);
    case (j)
      1: return 16'd18725;   2: return 16'd14564;   3: return 16'd11916;   4: return 16'd10082;
      5: return 16'd8738;    6: return 16'd7710;    7: return 16'd6899;    8: return 16'd6242;
      9: return 16'd5699;    10: return 16'd5243;   11: return 16'd4855;   12: return 16'd4520;
      13: return 16'd4228;   14: return 16'd3972;   15: return 16'd3745;   16: return 16'd3542;
      17: return 16'd3361;   18: return 16'd3197;   19: return 16'd3048;   20: return 16'd2913;
      21: return 16'd2789;   22: return 16'd2675;   23: return 16'd2570;   24: return 16'd2473;
      25: return 16'd2383;   26: return 16'd2300;   27: return 16'd2222;   28: return 16'd2149;
      29: return 16'd2081;   30: return 16'd2016;   31: return 16'd1956;   32: return 16'd1900;
      33: return 16'd1846;   34: return 16'd1796;   35: return 16'd1748;   36: return 16'd1702;
      37: return 16'd1659;   38: return 16'd1618;   39: return 16'd1579;   40: return 16'd1542;
      41: return 16'd1507;   42: return 16'd1473;   43: return 16'd1440;   44: return 16'd1409;
      45: return 16'd1380;   46: return 16'd1351;   47: return 16'd1324;   48: return 16'd1298;
      49: return 16'd1273;   50: return 16'd1248;   51: return 16'd1225;   52: return 16'd1202;
      53: return 16'd1181;   54: return 16'd1160;   55: return 16'd1140;   56: return 16'd1120;
      57: return 16'd1101;   58: return 16'd1083;   59: return 16'd1066;   60: return 16'd1049;
      61: return 16'd1032;   62: return 16'd1016;   63: return 16'd1001;   64: return 16'd986;
      65: return 16'd971;    66: return 16'd957;    67: return 16'd943;    68: return 16'd930;
      69: return 16'd917;    70: return 16'd904;    71: return 16'd892;    72: return 16'd880;
      73: return 16'd868;    74: return 16'd857;    75: return 16'd846;    76: return 16'd835;
      77: return 16'd824;    78: return 16'd814;    79: return 16'd804;    80: return 16'd794;
      default: return 16'd0;
    endcase
  endfunction

  function automatic logic [23:0] clamp_code(input logic signed [39:0] value);
    if (value < 0)
      clamp_code = 24'h00_0000;
    else if (value > TOP)
      clamp_code = 24'hFF_FFFF;
    else
      clamp_code = value[23:0];
  endfunction

  // Decoded controls
  // The loop keeps running through a factor change's arithmetic, so the phase
  // carries no frozen proportional step into the switch.
  assign running = state == LOCK || state == OFFSET_LOCK || state == SERVICE
                 || state == PRESET_RUN || state == DRIFT || state == SCALE || state == CORRECT
                 || ((state == MULTIPLY || state == NORMALIZE) && !closing);

  assign filter_run   = running;
  assign filter_timed = state == PRESET_RUN;
  assign source       = state == SEARCH_BAND ? SOURCE_BAND
                      : state == SEARCH_FINE ? SOURCE_FINE : SOURCE_LOOP;

  // The open run and its close hold the windows, so the record of exact windows
  // survives to the release.
  assign detector_restart = !detector_active && state != OPEN && !closing;
  assign detector_active  = running || state == OFFSET_HOP || state == HOP || state == SWITCH;
  assign detector_armed   = detector_active && gear != 2'd0;

  // Lock is balance in tracking, or a loop past gear 0 that has followed a supply
  // slope with exact windows for FOLLOW updates, so a calibration step and a
  // relock complete under a slope. In service a time-out after lock, with every
  // window exact since, is such a slope and no loss of lock. Before lock it
  // fails the relock.
  assign lock_good   = freq_lock && ((gear == TRACKING && balanced)
                                     || (gear != 2'd0 && following && reversing));
  assign lock_failed = gear_timeout || miscount;
  assign lost        = miscount || no_band || (gear_timeout && !locked_flag);
  assign factor_ok   = factor < 3'd6 && cal_valid[factor];

  // A recalibration is taken only in service or parked, and waits otherwise
  assign recalibration = (recalibrate || recalibrate_pending)
                       && (state == SERVICE || state == PARKED);
  assign calibration   = recalibration || (state == IDLE && !preset_mode && !skip_cal);

  // Preset runs report the detector directly. In service lock is a flag that
  // survives a step-up and a band hop, since frequency lock holds across both.
  assign locked         = state == PRESET_RUN ? freq_lock && balanced : locked_flag;
  assign switch_expired = state == SWITCH && !switch_done
                        && switch_timer == 8'(SWITCH_TIMEOUT);
  assign hop_in_lock    = (state == HOP || state == SWITCH) && target_band_hop && freq_lock
                        && !switch_expired;

  // Hops are taken in any gear, so a relock that runs into a rail moves on to
  // the next band, but only a hop in lock refines the offset.
  assign hop_enable = state == SERVICE;
  assign busy       = !(state == IDLE || state == SERVICE || state == PRESET_RUN
                        || state == PARKED);

  // The loop takes the held codes on the edge that ends the switch
  always_comb begin
    filter_load   = 1'b0;
    load_keep_run = 1'b0;
    load_gear     = close_gear;
    load_band     = close_band;
    load_i        = close_i;
    if (state == IDLE && enable && preset_mode) begin
      filter_load = 1'b1;
      load_gear   = preset_gear;
      load_band   = preset_band;
      load_i      = preset_i;
    end else if (state == CLOSE) begin
      filter_load = 1'b1;
    end else if (state == SWITCH && switch_done) begin
      filter_load   = 1'b1;
      load_keep_run = target_band_hop;
      load_gear     = target_gear;
      load_band     = target_band;
      load_i        = target_code;
    end
  end

  assign hop_applied    = state == SWITCH && switch_done && target_hop;
  assign hop_applied_up = target_up;
  assign hop_applied_i  = target_code;
  assign target_code    = clamp_code(target_i);

  assign switch_p    = p_of(target_factor);
  assign switch_s    = s_of(target_factor);
  assign switch_band = target_band;
  assign switch_fine = target_code[23:16];

  // Drift arithmetic in 2^-16 LSB
  // The stored codes are in the LSB of calibration, so whole bands count at the
  // band step measured then. The band product gives the hops since calibration
  // in DRIFT, and in SCALE the span from factor 8's band to factor 16's.
  assign band_change    = state == SCALE
                        ? $signed({2'b00, cal_band[0]}) - $signed({2'b00, cal_band[5]})
                        : $signed({2'b00, band}) - $signed({2'b00, cal_band[factor_active]});
  assign band_product   = band_change * $signed({16'd0, cal_step});
  assign drift_next     = $signed({16'd0, integ}) - $signed({16'd0, cal_i[factor_active]})
                        - band_product;
  assign sixteenth_next = band_product - ($signed({16'd0, cal_i[0]}) - $signed({16'd0, cal_i[5]}));
  // drift N for N = 8, 9, 10, 12, 14 or 16, with one adder
  always_comb begin
    scale_base  = drift <<< 3;
    scale_part  = '0;
    scale_minus = 1'b0;
    case (n_of(factor_active))
      5'd9:    scale_part = drift;
      5'd10:   scale_part = drift <<< 1;
      5'd12:   scale_part = drift <<< 2;
      5'd14:   begin scale_base = drift <<< 4; scale_part = ~(drift <<< 1); scale_minus = 1'b1; end
      5'd16:   scale_base = drift <<< 4;
      default: ;
    endcase
    scaled_next = scale_base + scale_part + 40'(scale_minus);
  end

  // One multiplier, four bits a cycle from the top: the correction for CORRECT,
  // the open run's scale 8 D / N for NORMALIZE and the open run's move for LAND.
  // These run once a factor change, so four cycles cost 16 ns where a whole
  // 40 by 16 array would take a quarter of the logic.
  assign mul_next   = (mul_acc <<< 4) + mul_a * $signed({1'b0, mul_b[15:12]});
  assign correction = 40'(mul_acc >>> 16);

  // Open run after a coarse change, with factors 8 and 16 stored
  assign open_ready = after_switch == SERVICE && !target_band_hop && target_gear == CLOSE_GEAR
                    && cal_valid[0] && cal_valid[5] && scaled > 0;
  assign open_slip  = edges - open_expected;

  // Fine results beyond the hop rails, and which of two lies nearer mid-scale
  assign fine_low  = fine_result < RAIL_LOW[23:16] && search_band != 7'd127;
  assign fine_high = fine_result >= RAIL_HIGH[23:16] && search_band != 7'd0;
  assign second_nearer = (fine_result[7] ? fine_result - 8'd128 : 8'd128 - fine_result)
                       < (first_fine[7] ? first_fine - 8'd128 : 8'd128 - first_fine);

  // Neighbouring band for the offset, on the side where I sits
  assign neighbour_up  = band != 7'd127 && (integ[23] == 1'b0 || band == 7'd0);
  assign neighbour_i   = neighbour_up ? $signed({16'd0, integ}) + $signed({16'd0, offset})
                                      : $signed({16'd0, integ}) - $signed({16'd0, offset});
  assign measured_step = clamp_code(target_up ? 40'(integ) - 40'(cal_i[cal_factor])
                                              : 40'(cal_i[cal_factor]) - 40'(integ));

  // Calibration memory read port, index 6 is the band-hop offset
  always_comb begin
    if (cal_index < 3'd6) begin
      cal_rband  = cal_band[cal_index];
      cal_ri     = cal_i[cal_index];
      cal_rvalid = cal_valid[cal_index];
    end else begin
      cal_rband  = 7'd0;
      cal_ri     = offset;
      cal_rvalid = offset_measured;
    end
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state               <= IDLE;
      after_release       <= IDLE;
      after_switch        <= SERVICE;
      cal_factor          <= 3'd0;
      attempts            <= 2'd0;
      single              <= 1'b0;
      offset_pending      <= 1'b0;
      offset_measured     <= 1'b0;
      offset_load         <= 1'b0;
      offset_value        <= '0;
      cal_valid           <= '0;
      cal_errors          <= '0;
      cal_done            <= 1'b0;
      lol                 <= 1'b0;
      hops                <= 8'd0;
      factor_active       <= 3'd0;
      dco_en              <= 1'b0;
      div_rst             <= 1'b1;
      rail_bypass         <= 1'b1;
      rail_count          <= '0;
      p                   <= 4'd4;
      s                   <= 2'd0;
      search_band         <= 7'd64;
      band_start          <= 1'b0;
      fine_start          <= 1'b0;
      close_band          <= 7'd64;
      close_i             <= 24'h80_0000;
      close_gear          <= 2'd0;
      target_factor       <= 3'd0;
      target_band         <= 7'd64;
      target_i            <= '0;
      target_gear         <= 2'd0;
      target_hop          <= 1'b0;
      target_band_hop     <= 1'b0;
      target_up           <= 1'b0;
      locked_flag         <= 1'b0;
      recalibrate_pending <= 1'b0;
      drift               <= '0;
      scaled              <= '0;
      mul_a               <= '0;
      mul_b               <= '0;
      mul_acc             <= '0;
      mul_left            <= 2'd0;
      after_multiply      <= CORRECT;
      open_moved          <= 1'b0;
      open_missed         <= 1'b0;
      cal_step            <= OFFSET_DEFAULT;
      closing             <= 1'b0;
      open_lead           <= 2'd0;
      open_cycles         <= 7'd0;
      open_expected       <= 12'd0;
      switch_request      <= 1'b0;
      switch_timer        <= 8'd0;
      prepared            <= 1'b0;
      rail_retried        <= 1'b0;
      first_band          <= 7'd64;
      first_fine          <= 8'd128;
      for (int i = 0; i < 6; i++) begin
        cal_band[i] <= 7'd64;
        cal_i[i]    <= 24'h80_0000;
      end
    end else begin
      band_start     <= 1'b0;
      fine_start     <= 1'b0;
      switch_request <= 1'b0;
      offset_load    <= 1'b0;

      if (lol_clear)
        lol <= 1'b0;
      if (hops_clear)
        hops <= 8'd0;

      // Codes and offset written over the bus
      if (cal_write) begin
        if (cal_windex < 3'd6) begin
          cal_band[cal_windex]  <= cal_wband;
          cal_i[cal_windex]     <= cal_wi;
          cal_valid[cal_windex] <= 1'b1;
        end else if (cal_windex == 3'd6) begin
          offset_value    <= cal_wi;
          offset_load     <= 1'b1;
          offset_measured <= 1'b1;
          cal_step        <= cal_wi;
        end
      end

      // Lock in service
      if (!enable || recalibration)
        locked_flag <= 1'b0;
      else if (state == SERVICE)
        locked_flag <= lost || !freq_lock || (factor != factor_active && factor_ok) ? 1'b0
                     : lock_good || locked_flag;
      else if (!hop_in_lock)
        locked_flag <= 1'b0;

      if (!enable) begin
        state               <= IDLE;
        dco_en              <= 1'b0;
        div_rst             <= 1'b1;
        prepared            <= 1'b0;
        recalibrate_pending <= 1'b0;
        closing             <= 1'b0;
      end else if (calibration) begin
        // A new enable also starts a new record of lock
        if (state == IDLE)
          lol <= 1'b0;
        recalibrate_pending <= 1'b0;
        state               <= state_t'(rail_bypass ? RAIL : PREPARE);
        rail_count          <= '0;
        cal_factor          <= 3'd0;
        attempts            <= 2'd0;
        single              <= 1'b0;
        offset_pending      <= 1'b1;
        cal_done            <= 1'b0;
        cal_errors          <= '0;
        cal_valid           <= '0;
      end else begin
        if (recalibrate && busy)
          recalibrate_pending <= 1'b1;

        case (state)
          // A new enable starts a new record of lock
          IDLE: begin
            lol <= 1'b0;
            if (preset_mode) begin
              p             <= p_of(factor);
              s             <= s_of(factor);
              factor_active <= factor;
              state         <= RELEASE;
              after_release <= PRESET_RUN;
            end else if (skip_cal) begin
              cal_done   <= 1'b1;
              state      <= state_t'(rail_bypass ? RAIL : ENTER);
              rail_count <= '0;
            end
          end

          // The DCO runs on the bypassed rail with the counters held, and the
          // bypass opens before the first search so that the search takes in
          // the step it leaves. Only the skipped calibration has set cal_done.
          RAIL: begin
            dco_en     <= 1'b1;
            rail_count <= rail_count + 1'b1;
            if (rail_count == $bits(rail_count)'(RAIL_SETTLE - 1)) begin
              rail_bypass <= 1'b0;
              state       <= state_t'(cal_done ? ENTER : PREPARE);
            end
          end

          PRESET_RUN: begin
            if (miscount)
              lol <= 1'b1;
          end

          // Searches run with the counters held for one edge while P and S change
          PREPARE: begin
            if (prepared) begin
              div_rst    <= 1'b0;
              band_start <= 1'b1;
              prepared   <= 1'b0;
              state      <= SEARCH_BAND;
            end else begin
              p             <= p_of(cal_factor);
              s             <= s_of(cal_factor);
              factor_active <= cal_factor;
              dco_en        <= 1'b1;
              div_rst       <= 1'b1;
              prepared      <= 1'b1;
              rail_retried  <= 1'b0;
            end
          end

          SEARCH_BAND: begin
            if (band_done) begin
              if (band_saturated) begin
                if (attempts == 2'(RETRIES)) begin
                  cal_errors[cal_factor] <= 1'b1;
                  cal_valid[cal_factor]  <= 1'b0;
                  state                  <= state_t'(single ? PARKED : NEXT);
                  dco_en                 <= single ? 1'b0 : dco_en;
                  div_rst                <= single ? 1'b1 : div_rst;
                end else begin
                  attempts <= attempts + 2'd1;
                  state    <= PREPARE;
                end
              end else begin
                search_band <= band_result;
                fine_start  <= 1'b1;
                state       <= SEARCH_FINE;
              end
            end
          end

          // A code beyond the rails would hop at once in service, and gear 0's
          // wide beta clamps at the ends of the range, so the neighbouring band
          // gets one search of its own.
          SEARCH_FINE: begin
            if (fine_done && !rail_retried && (fine_low || fine_high)) begin
              rail_retried <= 1'b1;
              first_band   <= search_band;
              first_fine   <= fine_result;
              search_band  <= fine_low ? search_band + 7'd1 : search_band - 7'd1;
              fine_start   <= 1'b1;
            end else if (fine_done) begin
              if (rail_retried && !second_nearer) begin
                close_band <= first_band;
                close_i    <= {first_fine, 16'h0000};
              end else begin
                close_band <= search_band;
                close_i    <= {fine_result, 16'h0000};
              end
              close_gear    <= CLOSE_GEAR;
              after_release <= LOCK;
              dco_en        <= 1'b0;
              div_rst       <= 1'b1;
              state         <= CLOSE;
            end
          end

          // The DCO and the counters restart together on the next edge
          CLOSE: state <= RELEASE;

          // A preset run comes here straight from enable, so the bypass opens here too
          RELEASE: begin
            dco_en      <= 1'b1;
            div_rst     <= 1'b0;
            rail_bypass <= 1'b0;
            closing     <= 1'b0;
            state       <= after_release;
          end

          LOCK: begin
            if (lock_good) begin
              if (single) begin
                state <= SERVICE;
              end else begin
                cal_band[cal_factor]   <= band;
                cal_i[cal_factor]      <= integ;
                cal_valid[cal_factor]  <= 1'b1;
                cal_errors[cal_factor] <= 1'b0;
                state <= state_t'(offset_pending ? OFFSET_HOP : NEXT);
              end
            end else if (lock_failed) begin
              if (attempts == 2'(RETRIES)) begin
                cal_errors[cal_factor] <= 1'b1;
                cal_valid[cal_factor]  <= 1'b0;
                state                  <= state_t'(single ? PARKED : NEXT);
                dco_en                 <= single ? 1'b0 : dco_en;
                div_rst                <= single ? 1'b1 : div_rst;
              end else begin
                attempts <= attempts + 2'd1;
                state    <= PREPARE;
              end
            end
          end

          // Neighbouring band for the band-hop offset, if the factor reaches it
          OFFSET_HOP: begin
            if (neighbour_i >= 40'sh10_0000 && neighbour_i < 40'shF0_0000) begin
              target_factor   <= cal_factor;
              target_band     <= neighbour_up ? band + 7'd1 : band - 7'd1;
              target_i        <= neighbour_i;
              target_gear     <= CLOSE_GEAR;
              target_hop      <= 1'b0;
              target_band_hop <= 1'b0;
              target_up       <= neighbour_up;
              switch_request  <= 1'b1;
              switch_timer    <= 8'd0;
              after_switch    <= OFFSET_LOCK;
              state           <= SWITCH;
            end else begin
              state <= NEXT;
            end
          end

          OFFSET_LOCK: begin
            if (lock_good) begin
              offset_value    <= measured_step;
              cal_step        <= measured_step;
              offset_load     <= 1'b1;
              offset_measured <= 1'b1;
              offset_pending  <= 1'b0;
              state           <= NEXT;
            end else if (lock_failed || integ[23:16] == 8'h00 || integ[23:16] == 8'hFF) begin
              // A pinned I means the default offset pointed outside the band
              state <= NEXT;
            end
          end

          NEXT: begin
            attempts <= 2'd0;
            if (cal_factor == 3'd5) begin
              cal_done <= 1'b1;
              state    <= ENTER;
            end else begin
              cal_factor <= cal_factor + 3'd1;
              state      <= PREPARE;
            end
          end

          // Close the loop at the selected factor from its stored codes
          ENTER: begin
            dco_en  <= 1'b0;
            div_rst <= 1'b1;
            if (factor_ok) begin
              p             <= p_of(factor);
              s             <= s_of(factor);
              factor_active <= factor;
              close_band    <= cal_band[factor];
              close_i       <= cal_i[factor];
              close_gear    <= CLOSE_GEAR;
              after_release <= SERVICE;
              state         <= CLOSE;
            end else begin
              state <= PARKED;
            end
          end

          PARKED: begin
            if (factor_ok)
              state <= ENTER;
          end

          SERVICE: begin
            if (lost) begin
              lol        <= 1'b1;
              single     <= 1'b1;
              attempts   <= 2'd0;
              cal_factor <= factor_active;
              state      <= PREPARE;
            end else if (factor != factor_active && factor_ok) begin
              target_factor <= factor;
              state         <= DRIFT;
            end else if (hop_enable && hop_request) begin
              target_factor   <= factor_active;
              target_band     <= hop_up ? band + 7'd1 : band - 7'd1;
              target_i        <= hop_up ? 40'(integ) + 40'(offset) : 40'(integ) - 40'(offset);
              // A hop lands a few LSB off, more than tracking can pull in
              target_gear     <= gear > RELOCK_GEAR ? RELOCK_GEAR : gear;
              target_hop      <= gear == TRACKING && freq_lock;
              target_band_hop <= 1'b1;
              target_up       <= hop_up;
              state           <= HOP;
            end
          end

          // Drift since calibration in 2^-16 LSB, with hops counted at the band step
          DRIFT: begin
            drift <= drift_next;
            state <= SCALE;
          end

          // The relative fine step grows with f, so drift in LSB scales by
          // N_active / N_target. The drift register is free from here on and
          // takes D = T_ref / 16 in calibration LSB, for the open run's scale.
          SCALE: begin
            scaled         <= scaled_next;
            drift          <= sixteenth_next;
            mul_a          <= scaled_next;
            mul_b          <= {2'b00, reciprocal_of(target_factor)};
            mul_acc        <= '0;
            mul_left       <= 2'd3;
            after_multiply <= CORRECT;
            state          <= MULTIPLY;
          end

          MULTIPLY: begin
            mul_acc  <= mul_next;
            mul_b    <= mul_b << 4;
            mul_left <= mul_left - 2'd1;
            if (mul_left == 2'd0)
              state <= after_multiply;
          end

          // Only a target without drift relocks from gear 1. Drift differs from
          // band to band, so even a small correction may carry a large error.
          CORRECT: begin
            target_band     <= cal_band[target_factor];
            target_i        <= 40'(cal_i[target_factor]) + correction;
            target_gear     <= correction > QUIET || correction < -QUIET ? CLOSE_GEAR : RELOCK_GEAR;
            target_hop      <= 1'b0;
            target_band_hop <= 1'b0;
            mul_a           <= drift <<< 3;
            mul_b           <= {2'b00, reciprocal_of(target_factor)};
            mul_acc         <= '0;
            mul_left        <= 2'd3;
            after_multiply  <= NORMALIZE;
            state           <= MULTIPLY;
          end

          // Bring I back between the hop rails with whole bands, then switch, or
          // close after an open run
          NORMALIZE: begin
            if (!closing)
              scaled <= correction;
            if (target_i >= RAIL_HIGH && target_band != 7'd0) begin
              target_band <= target_band - 7'd1;
              target_i    <= target_i - 40'(cal_step);
              target_gear <= CLOSE_GEAR;
            end else if (target_i < RAIL_LOW && target_band != 7'd127) begin
              target_band <= target_band + 7'd1;
              target_i    <= target_i + 40'(cal_step);
              target_gear <= CLOSE_GEAR;
            end else if (closing) begin
              close_band    <= target_band;
              close_i       <= target_code;
              close_gear    <= CLOSE_GEAR;
              after_release <= SERVICE;
              dco_en        <= 1'b0;
              div_rst       <= 1'b1;
              state         <= CLOSE;
            end else begin
              switch_request <= 1'b1;
              switch_timer   <= 8'd0;
              after_switch   <= SERVICE;
              state          <= SWITCH;
            end
          end

          HOP: begin
            if (hops != 8'hFF)
              hops <= hops + 8'd1;
            switch_request <= 1'b1;
            switch_timer   <= 8'd0;
            after_switch   <= SERVICE;
            state          <= SWITCH;
          end

          SWITCH: begin
            if (switch_done) begin
              p             <= p_of(target_factor);
              s             <= s_of(target_factor);
              factor_active <= target_factor;
              open_lead     <= 2'd2;
              state         <= state_t'(open_ready ? OPEN : after_switch);
            end else if (switch_timer == 8'(SWITCH_TIMEOUT)) begin
              // No feedback edges: restart the factor from a search
              lol        <= after_switch == SERVICE ? 1'b1 : lol;
              single     <= after_switch == SERVICE;
              attempts   <= 2'd0;
              cal_factor <= after_switch == SERVICE ? factor_active : cal_factor;
              state      <= state_t'(after_switch == SERVICE ? PREPARE : NEXT);
            end else begin
              switch_timer <= switch_timer + 8'd1;
            end
          end

          // The count reaches us two edges late, so the baseline is taken two
          // edges after the load. The first missed (or extra) edge after j
          // cycles moves the held code up (or down) by C_N / (j + 2.5).
          OPEN: begin
            if (open_lead != 2'd0) begin
              open_lead     <= open_lead - 2'd1;
              open_expected <= edges + 12'd1;
              open_cycles   <= 7'd1;
            end else if (open_slip != 12'd0 || open_cycles == OPEN_LIMIT) begin
              // Only the slip's sign is taken here, half a cycle after the
              // falling-edge count; the move follows from the multiplier.
              open_moved     <= open_slip != 12'd0;
              open_missed    <= open_slip[11];
              mul_a          <= scaled;
              mul_b          <= run_reciprocal(open_cycles);
              mul_acc        <= '0;
              mul_left       <= 2'd3;
              after_multiply <= LAND;
              closing        <= 1'b1;
              state          <= MULTIPLY;
            end else begin
              open_expected <= open_expected + 12'd1;
              open_cycles   <= open_cycles + 7'd1;
            end
          end

          LAND: begin
            target_band <= band;
            target_i    <= !open_moved ? 40'(integ)
                         : open_missed ? 40'(integ) + correction : 40'(integ) - correction;
            state       <= NORMALIZE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
