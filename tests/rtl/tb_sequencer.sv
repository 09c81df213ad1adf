// Whole controller from reset and in service: the regulator's bypass, the lock
// flag, a recalibration asked for during a change, a disable in mid-change, the
// rail rule of the calibration's search, and lock and LOL while the decisions
// never balance
`timescale 1ns / 1ps

// verilator lint_off WIDTHEXPAND

module tb_sequencer;

  localparam logic [4:0] CTRL   = 5'h00;
  localparam logic [4:0] STATUS = 5'h04;
  localparam logic [4:0] CAL    = 5'h10;
  localparam int PENDING_BIT = 26;
  localparam int FOLLOW      = 1024;
  localparam int TIMEOUT     = 2048;
  localparam int RAIL_SETTLE = 512;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  `include "pll_ctrl_ports.svh"

  logic [31:0] status;
  logic        one_sided = 1'b0;
  logic        biased = 1'b0;
  logic        swinging = 1'b0;
  int          decided = 0;
  int          cycles = 0;
  int          waited;


  pll_ctrl dut (.*);

  always #2 ref_clk = ~ref_clk;

  // Searches can run on a DCO model instead, with a fine gain that differs on
  // the two sides of mid-scale (in relative load per LSB). With the shallow
  // side four times weaker the band search keeps a band whose fine result lies
  // beyond a rail, while the neighbouring band reaches the target nearer mid-scale.
  localparam real GAIN      = 0.001;
  localparam real BAND_STEP = 400 * GAIN;
  bit  dco_model = 1'b0;
  real gain_above = 4 * GAIN;
  real gain_below = GAIN;
  real top_ghz = 1.0;

  function automatic real fine_load(input real code);
    return code >= 128.0 ? (255.0 - code) * gain_above
                         : 127.0 * gain_above + (128.0 - code) * gain_below;
  endfunction

  function automatic real dco_ghz(input int band_value, input real code);
    return top_ghz / (1.0 + band_value * BAND_STEP + fine_load(code));
  endfunction

  // Fine code that reaches a frequency in a band, unclamped
  function automatic real exact_code(input int band_value, input real ghz);
    real load;
    load = top_ghz / ghz - 1.0 - band_value * BAND_STEP;
    if (load <= 127.0 * gain_above)
      return 255.0 - load / gain_above;
    return 128.0 - (load - 127.0 * gain_above) / gain_below;
  endfunction

  function automatic real factor_ghz(input int index);
    int ratios [6] = '{8, 9, 10, 12, 14, 16};
    return 0.25 * ratios[index];
  endfunction

  // Puts a factor's target at a fine code in a band
  task automatic place(input int index, input int band_value, input real code);
    top_ghz = factor_ghz(index) * (1.0 + band_value * BAND_STEP + fine_load(code));
  endtask

  wire searching = dco_model && dut.source != 2'd0;

  initial forever begin
    wait (searching && dco_en && !div_rst);
    #(0.5 * (2 * p + s) / dco_ghz(band, real'(fine)));
    if (searching && dco_en && !div_rst)
      fb_clk = ~fb_clk;
  end

  // One feedback edge 1 ns after each reference edge while the counters run,
  // so every window counts exactly W
  always @(posedge ref_clk) begin
    cycles++;
    if (!div_rst && !searching) fork
      begin
        #1;
        fb_clk = 1'b1;
        #1;
        fb_clk = 1'b0;
      end
    join_none
  end

  // Whether a switch was in flight when the counters were last held
  bit switch_busy = 1'b0;
  bit cut_busy = 1'b0;
  always @(negedge ref_clk)
    switch_busy = dut.switcher.busy;
  always @(posedge div_rst)
    cut_busy = switch_busy;

  // Decisions reverse every cycle unless a run is asked for. Biased decisions
  // are early one cycle in eight, as in a gear that follows a supply slope, and
  // a swing has runs of 15, short of a step-up, with 4 reversals in 64.
  always @(negedge ref_clk) begin
    decided++;
    early <= one_sided ? 1'b1
           : biased    ? decided % 8 == 0
           : swinging  ? (decided / 15) % 2 == 1
           : ~early;
  end

  bit timed_out = 1'b0;
  always @(posedge ref_clk)
    if (dut.gear_timeout)
      timed_out = 1'b1;

  // Regulator bypass since the last reset
  int bypassed_running = 0;
  int bypass_closings = 0;
  int bypass_faults = 0;
  bit bypass_held = 1'b1;
  always @(negedge ref_clk) begin
    if (!rst_n)
      bypassed_running = 0;
    else if (rail_bypass && dco_en)
      bypassed_running++;
    if (rst_n && rail_bypass && !bypass_held)
      bypass_closings++;
    if (rst_n && rail_bypass && (!div_rst || dut.source != 2'd0 || dut.band_start
                                 || dut.fine_start || dut.filter_run))
      bypass_faults++;
    bypass_held = rail_bypass || !rst_n;
  end

  // Checks
  `include "checks.svh"

  task automatic bus_cycle(input logic [4:0] address, input logic [31:0] data, input logic write);
    @(negedge ref_clk);
    bus_addr  = address;
    bus_wdata = data;
    bus_write = write;
    bus_read  = !write;
    @(negedge ref_clk);
    bus_write = 1'b0;
    bus_read  = 1'b0;
    if (!write)
      status = bus_rdata;
  endtask

  function automatic logic [31:0] ctrl_word(input int factor, input bit recalibrate,
                                            input bit enable = 1'b1, input bit skip = 1'b1);
    return {23'd0, skip, 2'd0, 1'b0, recalibrate, 3'(factor), enable};
  endfunction

  // Every factor at mid-scale in its own band, and the band-hop offset
  task automatic store_codes();
    for (int index = 0; index < 6; index++)
      bus_cycle(CAL, {1'b1, 5'd0, 3'(index), 16'h8000, 7'(40 + 10 * index)}, 1'b1);
    bus_cycle(CAL, {1'b1, 5'd0, 3'd6, 16'h8700, 7'd0}, 1'b1);
  endtask

  task automatic wait_until_locked(input string what);
    waited = 0;
    while (!(locked && gear == 2'd3) && waited < 2000) begin
      @(negedge ref_clk);
      waited++;
    end
    check(locked && gear == 2'd3, {what, ": locked in tracking"});
  endtask

  task automatic check_bypass_opened(input string what);
    check(!rail_bypass && bypassed_running == RAIL_SETTLE - 1,
          $sformatf("%s: bypass open after %0d cycles of the DCO on the bypassed rail",
                    what, bypassed_running));
  endtask

  task automatic read_status();
    bus_cycle(STATUS, 32'd0, 1'b0);
  endtask

  // Loads of the filter, counted as each rising edge takes one
  int loads = 0;
  always @(posedge ref_clk)
    if (dut.filter_load)
      loads++;

  // Until the falling edge after the next load, at most limit cycles
  task automatic wait_for_load(input int limit);
    int seen;
    seen = loads;
    waited = 0;
    while (loads == seen && waited < limit) begin
      @(negedge ref_clk);
      waited++;
    end
  endtask

  // Fine searches of each attempt and the codes the loop closes with
  int   searches = 0;
  int   attempt_searches = 0;
  int   retried [6];
  int   closed_band [6];
  int   closed_fine [6];
  logic [6:0] searched_band [2];
  logic [7:0] searched_fine [2];

  function automatic int distance(input int code);
    return code >= 128 ? code - 128 : 128 - code;
  endfunction

  function automatic bit beyond_rails(input int band_value, input int code);
    return (code < 32 && band_value != 127) || (code >= 224 && band_value != 0);
  endfunction

  always @(negedge ref_clk) begin
    int factor_index;
    int kept;

    factor_index = dut.sequencer.cal_factor;
    if (dut.sequencer.fine_done) begin
      if (attempt_searches < 2) begin
        searched_band[attempt_searches] = dut.sequencer.search_band;
        searched_fine[attempt_searches] = dut.sequencer.fine_result;
      end
      attempt_searches++;
      searches++;
    end
    if (dut.sequencer.filter_load && attempt_searches != 0) begin
      check(attempt_searches <= 2, $sformatf("factor %0d: %0d fine searches in one attempt",
                                             factor_index, attempt_searches));
      if (attempt_searches == 1) begin
        check(!beyond_rails(searched_band[0], searched_fine[0]),
              $sformatf("factor %0d: fine %0d in band %0d beyond the rails without a retry",
                        factor_index, searched_fine[0], searched_band[0]));
        kept = 0;
      end else begin
        check(beyond_rails(searched_band[0], searched_fine[0]),
              $sformatf("factor %0d: retry after fine %0d", factor_index, searched_fine[0]));
        check(searched_band[1] == (searched_fine[0] < 32 ? searched_band[0] + 7'd1
                                                         : searched_band[0] - 7'd1),
              $sformatf("factor %0d: retry in band %0d after band %0d at fine %0d", factor_index,
                        searched_band[1], searched_band[0], searched_fine[0]));
        kept = distance(searched_fine[1]) < distance(searched_fine[0]) ? 1 : 0;
      end
      expect_eq(dut.sequencer.load_band, searched_band[kept],
                $sformatf("factor %0d: band closed with", factor_index));
      expect_eq(dut.sequencer.load_i, {searched_fine[kept], 16'h0000},
                $sformatf("factor %0d: I closed with", factor_index));
      retried[factor_index] = attempt_searches - 1;
      closed_band[factor_index] = dut.sequencer.load_band;
      closed_fine[factor_index] = dut.sequencer.load_i[23:16];
      attempt_searches = 0;
    end
  end

  // Full calibration on the DCO model, with factor 0 placed beyond a rail
  task automatic calibrate_on_model(input real above, input real below, input int band_value,
                                    input real code, input int expect_band, input string what);
    real expected;

    bus_cycle(CTRL, ctrl_word(0, 1'b0, 1'b0), 1'b1);
    gain_above = above;
    gain_below = below;
    place(0, band_value, code);
    dco_model = 1'b1;
    for (int index = 0; index < 6; index++)
      retried[index] = -1;
    searches = 0;
    bus_cycle(CTRL, ctrl_word(0, 1'b0, 1'b1, 1'b0), 1'b1);
    @(negedge ref_clk);
    check(!cal_done, {what, ": calibration started"});
    waited = 0;
    while (!cal_done && waited < 200000) begin
      @(negedge ref_clk);
      waited++;
    end
    check(cal_done, {what, ": calibration done"});
    for (int index = 0; index < 6; index++)
      check(retried[index] >= 0, $sformatf("%s: factor %0d closed after a search", what, index));
    check(retried[0] == 1, $sformatf("%s: factor 0 searched %0d times", what, retried[0] + 1));
    expected = exact_code(expect_band, factor_ghz(0));
    check(closed_band[0] == expect_band
          && closed_fine[0] <= expected + 1.0 && closed_fine[0] >= expected - 8.0,
          $sformatf("%s: factor 0 closed at fine %0d in band %0d, exact %0.1f in band %0d",
                    what, closed_fine[0], closed_band[0], expected, expect_band));
    wait_until_locked({what, ": service"});
    bus_cycle(CTRL, ctrl_word(0, 1'b0, 1'b0), 1'b1);
    dco_model = 1'b0;
  endtask

  initial begin
    bit foreign;
    bit strayed;

    #1 rst_n = 1'b0;
    #2 check(rail_bypass === 1'b1 && dco_en === 1'b0 && div_rst === 1'b1,
             "DCO off, counters held and bypass closed in reset");
    #3 rst_n = 1'b1;

    // The first enable runs the DCO on the bypassed rail, then closes at the
    // stored codes with the bypass open
    store_codes();
    repeat (20) @(negedge ref_clk);
    check(rail_bypass && !dco_en, "bypass held and DCO off until enable");
    bus_cycle(CTRL, ctrl_word(5, 1'b0), 1'b1);
    wait_until_locked("first start");
    check_bypass_opened("first start");

    // Lock in tracking, held through a step-up
    // Tracking was entered by an advance, and only a reversal from its third
    // update on arms the step-up
    repeat (4) @(negedge ref_clk);
    one_sided = 1'b1;
    repeat (20) @(negedge ref_clk);
    one_sided = 1'b0;
    check(gear == 2'd2, $sformatf("step-up to gear 2 on one-sided decisions, gear %0d", gear));
    check(locked, "locked held through the step-up");
    wait_until_locked("after the step-up");

    // A change clears lock from the request on
    bus_cycle(CTRL, ctrl_word(3, 1'b0), 1'b1);
    @(negedge ref_clk);
    check(!locked, "locked cleared by a factor change");

    // A recalibration asked for during a change waits for service
    @(negedge ref_clk);
    bus_cycle(CTRL, ctrl_word(3, 1'b1), 1'b1);
    read_status();
    check(status[PENDING_BIT] && status[10], "recalibration pending while the change runs");
    check(status[2], "calibration still done while pending");
    waited = 0;
    while (cal_done && waited < 100) begin
      @(negedge ref_clk);
      waited++;
    end
    check(!cal_done && p == 4'd6, "recalibration taken after the change to N = 12");
    read_status();
    check(!status[PENDING_BIT], "pending flag cleared once taken");

    // A disable clears a pending recalibration and a switch in flight
    bus_cycle(CTRL, ctrl_word(3, 1'b0, 1'b0), 1'b1);
    store_codes();
    bus_cycle(CTRL, ctrl_word(3, 1'b0), 1'b1);
    wait_until_locked("start at N = 12");
    bus_cycle(CTRL, ctrl_word(0, 1'b0), 1'b1);
    bus_cycle(CTRL, ctrl_word(0, 1'b1), 1'b1);
    read_status();
    check(status[10] && status[PENDING_BIT], "change busy and recalibration pending");

    // The disable lands while the switch holds the request
    waited = 0;
    while (!dut.switch_request && waited < 50) begin
      @(posedge ref_clk);
      waited++;
    end
    bus_cycle(CTRL, ctrl_word(3, 1'b0, 1'b0), 1'b1);
    @(negedge ref_clk);
    check(div_rst && cut_busy, "switch in flight when the counters are held");
    read_status();
    check(!status[PENDING_BIT], "pending flag cleared by a disable");

    // The restart runs N = 12 and never shows the cut change
    bus_cycle(CTRL, ctrl_word(3, 1'b0), 1'b1);
    foreign = 1'b0;
    repeat (400) begin
      @(negedge ref_clk);
      if (!div_rst && (p != 4'd6 || s != 2'd0 || band != 7'd70))
        foreign = 1'b1;
    end
    check(!foreign, "only N = 12 and its band after the restart");
    read_status();
    check(cal_done && !status[10] && !status[PENDING_BIT], "no recalibration after the restart");
    wait_until_locked("restart at N = 12");

    check(bypassed_running == RAIL_SETTLE - 1 && !rail_bypass,
          "bypass open through changes, disables and restarts");

    // Rail rule: fine 16 in band 4 is searched again in band 5 (exact 200), and
    // fine 240 in band 4 again in band 3 (exact 56). The first calibration
    // follows a reset, so its search starts after the bypass opens.
    @(negedge ref_clk);
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    check(rail_bypass, "bypass closed by a second reset");
    rst_n = 1'b1;
    calibrate_on_model(4 * GAIN, GAIN, 4, 16.0, 5, "low rail");
    check_bypass_opened("calibration after reset");
    calibrate_on_model(GAIN, 4 * GAIN, 4, 240.0, 3, "high rail");

    // A change relocks in gear 1 on reversing decisions that never balance, once
    // FOLLOW updates have passed without a new gear. The stored codes at the
    // present I keep the correction under 2 LSB, so the change relocks from gear 1.
    store_codes();
    bus_cycle(CTRL, ctrl_word(5, 1'b0), 1'b1);
    wait_until_locked("start before the biased decisions");
    bus_cycle(CAL, {1'b1, 5'd0, 3'd5, integ[23:8], band}, 1'b1);
    bus_cycle(CTRL, ctrl_word(4, 1'b0), 1'b1);
    wait_for_load(100);
    biased = 1'b1;
    check(gear == 2'd1, $sformatf("the change relocks from gear %0d", gear));
    waited = 0;
    strayed = 1'b0;
    while (!locked && waited < TIMEOUT) begin
      @(negedge ref_clk);
      waited++;
      if (!locked && gear != 2'd1)
        strayed = 1'b1;
    end
    check(locked && !strayed && waited >= FOLLOW - 2 && waited <= FOLLOW + 2,
          $sformatf("locked %0d updates into gear 1 on biased decisions", waited));
    check(!lol, "no LOL in the biased relock");
    waited = 0;
    while (gear != 2'd3 && waited < TIMEOUT) begin
      @(negedge ref_clk);
      waited++;
    end
    check(gear == 2'd3 && waited <= FOLLOW + 4,
          $sformatf("gear 2 advances to tracking after %0d biased updates", waited));
    check(locked && !lol, "locked without LOL in tracking");

    // In lock a time-out with every window exact raises no LOL
    biased = 1'b0;
    one_sided = 1'b1;
    repeat (20) @(negedge ref_clk);
    one_sided = 1'b0;
    decided = 0;
    swinging = 1'b1;
    timed_out = 1'b0;
    repeat (TIMEOUT + 100) @(negedge ref_clk);
    check(timed_out && gear == 2'd2, $sformatf("gear 2 timed out, gear %0d", gear));
    check(locked && !lol, "a time-out in lock keeps lock and raises no LOL");

    // Before lock a time-out fails the relock
    bus_cycle(CAL, {1'b1, 5'd0, 3'd4, integ[23:8], band}, 1'b1);
    bus_cycle(CTRL, ctrl_word(3, 1'b0), 1'b1);
    wait_for_load(100);
    check(gear == 2'd1 && !locked, "relock from gear 1 after the change");
    timed_out = 1'b0;
    waited = 0;
    while (!lol && waited < TIMEOUT + 100) begin
      @(negedge ref_clk);
      waited++;
    end
    check(lol && timed_out && waited >= TIMEOUT - 2,
          $sformatf("LOL %0d updates into a relock that never locks", waited));
    swinging = 1'b0;

    check(bypass_closings == 0, $sformatf("bypass closed %0d times after opening",
                                          bypass_closings));
    check(bypass_faults == 0,
          $sformatf("%0d cycles of search, filter or counters on the bypassed rail", bypass_faults));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
