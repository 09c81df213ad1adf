// Self-checking testbench for the loop filter and the modulator
`timescale 1ns / 1ps

// verilator lint_off WIDTHEXPAND

module tb_loop_filter;

  localparam int MIN_DWELL = 64;
  localparam int TIMEOUT   = 2048;
  localparam logic [23:0] MID_SCALE = 24'h80_0000;
  localparam logic [23:0] TOP       = 24'hFF_FFFF;
  localparam logic [23:0] TRACK_BETA  = 24'h00_8000;
  localparam logic [23:0] TRACK_ALPHA = 24'h00_0040;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        run = 1'b0;
  logic        early = 1'b0;
  logic        advance = 1'b0;
  logic        timed = 1'b0;
  logic [7:0]  gear_length = 8'd0;
  logic        load = 1'b0;
  logic [1:0]  load_gear = 2'd0;
  logic [6:0]  load_band = 7'd0;
  logic [23:0] load_i = 24'd0;

  logic [23:0] code;
  logic [23:0] integ;
  logic [6:0]  band;
  logic [1:0]  gear;
  logic        decision;
  logic        gear_timeout;
  logic [7:0]  fine;

  logic        probe_restart = 1'b0;
  logic [23:0] probe_code = 24'd0;
  logic [7:0]  probe_fine;

  int passed = 0;
  int failed = 0;

  always #2 clk = ~clk;

  loop_filter filter (
    .clk, .rst_n, .run, .early, .advance, .timed, .gear_length,
    .tracking_beta (TRACK_BETA), .tracking_alpha (TRACK_ALPHA),
    .load, .load_gear, .load_band, .load_i, .code, .integ, .band, .gear, .decision,
    .gear_timeout
  );

  dsm modulator (
    .clk, .rst_n, .enable (run), .restart (load), .code, .fine
  );

  dsm probe (
    .clk, .rst_n, .enable (1'b1), .restart (probe_restart), .code (probe_code),
    .fine (probe_fine)
  );

  // Checks
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic expect_eq(input logic [63:0] actual, input logic [63:0] expected,
                           input string what);
    check(actual === expected, $sformatf("%s is %h, expected %h", what, actual, expected));
  endtask

  // Gains in 2^-16 fine LSB
  function automatic logic [23:0] beta_of(input int g);
    case (g)
      0:       return 24'h10_0000;
      1:       return 24'h04_0000;
      2:       return 24'h01_0000;
      default: return TRACK_BETA;
    endcase
  endfunction

  function automatic logic [23:0] alpha_of(input int g);
    case (g)
      0:       return 24'h01_0000;
      1:       return 24'h00_1000;
      2:       return 24'h00_0100;
      default: return TRACK_ALPHA;
    endcase
  endfunction

  // One reference cycle, from falling edge to falling edge
  task automatic step_clock();
    @(posedge clk);
    @(negedge clk);
  endtask

  task automatic run_cycles(input int count);
    repeat (count) step_clock();
  endtask

  task automatic do_load(input logic [23:0] value, input int g, input logic [6:0] band_value);
    load_gear = 2'(g);
    load_band = band_value;
    load_i    = value;
    load      = 1'b1;
    step_clock();
    load      = 1'b0;
  endtask

  task automatic reset_all();
    rst_n = 1'b0;
    #1;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Modulator average over 2^k cycles from whatever residue it holds
  task automatic check_average(input logic [23:0] value, input int k);
    longint total;
    int     cycles;

    probe_code = value;
    cycles = 1 << k;
    total = 0;
    repeat (cycles) begin
      @(posedge clk);
      @(negedge clk);
      total += probe_fine;
    end
    expect_eq(total << (16 - k), {40'd0, value},
              $sformatf("fine sum over 2^%0d cycles for code %h", k, value));
  endtask

  task automatic check_modulator(input logic [23:0] value, input int k);
    @(negedge clk);
    probe_code    = value;
    probe_restart = 1'b1;
    @(negedge clk);
    probe_restart = 1'b0;
    repeat (37) @(negedge clk);
    check_average(value, k);
    if (k < 16)
      check_average(value, 16);
  endtask

  initial begin
    logic [23:0] base;
    int          count;

    // Reset state
    #1 rst_n = 1'b0;
    #0.5;
    expect_eq(integ, MID_SCALE, "I in reset");
    expect_eq(band, 7'd64, "band in reset");
    expect_eq(fine, 8'd128, "fine in reset");
    @(negedge clk);
    rst_n = 1'b1;
    run = 1'b1;

    // I moves by exactly alpha in every gear, and code is I +- beta
    for (int g = 0; g < 4; g++) begin
      for (int pass = 0; pass < 2; pass++) begin
        base = pass == 0 ? MID_SCALE : 24'h80_A5A5;
        early = 1'b0;
        do_load(base, g, 7'd100);
        expect_eq(integ, base, $sformatf("gear %0d loaded I", g));
        expect_eq(gear, g, $sformatf("gear %0d loaded gear", g));
        expect_eq(band, 7'd100, "loaded band");
        expect_eq(fine, base[23:16], "fine at the load edge");

        #0.5;
        expect_eq(code, base + beta_of(g), $sformatf("gear %0d code for d = +1", g));
        step_clock();
        expect_eq(integ, base + alpha_of(g), $sformatf("gear %0d I after d = +1", g));
        expect_eq(decision, 1'b0, "decision after early = 0");

        early = 1'b1;
        #0.5;
        expect_eq(code, base + alpha_of(g) - beta_of(g), $sformatf("gear %0d code for d = -1", g));
        step_clock();
        expect_eq(integ, base, $sformatf("gear %0d I back after d = -1", g));
        expect_eq(decision, 1'b1, "decision after early = 1");

        step_clock();
        expect_eq(integ, base - alpha_of(g), $sformatf("gear %0d I after a second d = -1", g));
      end
    end

    // No update while the loop is held
    early = 1'b0;
    do_load(MID_SCALE, 2, 7'd5);
    run = 1'b0;
    run_cycles(5);
    expect_eq(integ, MID_SCALE, "I held while run is low");
    expect_eq(gear, 2'd2, "gear held while run is low");
    run = 1'b1;

    // Saturation at both rails
    for (int g = 0; g < 4; g++) begin
      early = 1'b0;
      do_load(TOP - (alpha_of(g) >> 1), g, 7'd17);
      #0.5;
      expect_eq(code, TOP, $sformatf("gear %0d code clamps at the top", g));
      step_clock();
      expect_eq(integ, TOP, $sformatf("gear %0d I clamps at the top", g));
      step_clock();
      expect_eq(integ, TOP, $sformatf("gear %0d I holds at the top", g));
      expect_eq(fine, 8'hFF, $sformatf("gear %0d fine holds at 255", g));
      early = 1'b1;
      step_clock();
      expect_eq(integ, TOP - alpha_of(g), $sformatf("gear %0d I leaves the top", g));

      early = 1'b1;
      do_load(alpha_of(g) >> 1, g, 7'd17);
      #0.5;
      expect_eq(code, 24'd0, $sformatf("gear %0d code clamps at zero", g));
      step_clock();
      expect_eq(integ, 24'd0, $sformatf("gear %0d I clamps at zero", g));
      step_clock();
      expect_eq(fine, 8'd0, $sformatf("gear %0d fine holds at 0", g));
      early = 1'b0;
      step_clock();
      expect_eq(integ, alpha_of(g), $sformatf("gear %0d I leaves zero", g));
    end

    // Timed gears last exactly the given number of updates
    timed = 1'b1;
    gear_length = 8'd24;
    do_load(MID_SCALE, 0, 7'd9);
    for (int g = 0; g < 3; g++) begin
      count = 0;
      while (gear == 2'(g) && count < 100) begin
        early = ~early;
        step_clock();
        count++;
      end
      expect_eq(count, 24, $sformatf("timed updates in gear %0d", g));
    end
    run_cycles(TIMEOUT + 10);
    expect_eq(gear, 2'd3, "timed gears end in tracking");
    expect_eq(gear_timeout, 1'b0, "timed gears never time out");
    gear_length = 8'd3;
    do_load(MID_SCALE, 2, 7'd9);
    run_cycles(2);
    expect_eq(gear, 2'd2, "gear 2 after two of three updates");
    step_clock();
    expect_eq(gear, 2'd3, "tracking after three updates");
    timed = 1'b0;

    // Minimum dwell with advance held high
    advance = 1'b1;
    do_load(MID_SCALE, 0, 7'd9);
    for (int g = 0; g < 3; g++) begin
      count = 0;
      while (gear == 2'(g) && count < 4 * MIN_DWELL) begin
        early = ~early;
        step_clock();
        count++;
      end
      expect_eq(count, MIN_DWELL, $sformatf("updates in gear %0d with advance high", g));
    end

    // Timeout after 2048 updates in one gear
    advance = 1'b0;
    do_load(MID_SCALE, 1, 7'd9);
    run_cycles(TIMEOUT - 1);
    expect_eq(gear_timeout, 1'b0, "no timeout after 2047 updates");
    step_clock();
    expect_eq(gear_timeout, 1'b1, "timeout after 2048 updates");
    advance = 1'b1;
    step_clock();
    expect_eq(gear, 2'd2, "late advance takes effect at once");
    expect_eq(gear_timeout, 1'b0, "timeout clears in the next gear");
    advance = 1'b0;
    do_load(MID_SCALE, 3, 7'd9);
    run_cycles(TIMEOUT + 64);
    expect_eq(gear_timeout, 1'b0, "no timeout in tracking");

    // Modulator averages
    check_modulator(24'h00_8000, 1);
    check_modulator(24'h00_4000, 2);
    check_modulator(24'h00_0004, 14);
    check_modulator(24'h00_FFFF, 16);
    check_modulator(24'h64_0000, 0);
    check_modulator(24'h00_0001, 16);
    check_modulator(24'h7F_1235, 16);
    check_modulator(24'hFE_C000, 2);
    check_modulator(24'hFE_FFFF, 16);
    check_modulator(24'hFF_0000, 0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
