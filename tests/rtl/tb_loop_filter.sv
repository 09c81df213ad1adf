// Self-checking testbench for the loop filter, the modulator and the d_cosim top
`timescale 1ns / 1ps

// verilator lint_off WIDTHEXPAND

module tb_loop_filter;

  localparam int MIN_DWELL = 64;
  localparam int TIMEOUT   = 2048;
  localparam logic [23:0] MID_SCALE = 24'h80_0000;
  localparam logic [23:0] TOP       = 24'hFF_FFFF;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        early = 1'b0;
  logic        advance = 1'b0;
  logic        preset_mode = 1'b0;
  logic        preset_load = 1'b0;
  logic [1:0]  preset_gear = 2'd0;
  logic [5:0]  preset_band = 6'd0;
  logic [23:0] preset_i = 24'd0;

  logic [23:0] code;
  logic [23:0] integ;
  logic [5:0]  band;
  logic [1:0]  gear;
  logic        decision;
  logic        gear_timeout;
  logic [7:0]  fine;

  logic        probe_restart = 1'b0;
  logic [23:0] probe_code = 24'd0;
  logic [7:0]  probe_fine;

  logic [36:0] din;
  logic [42:0] dout;

  int passed = 0;
  int failed = 0;

  logic [15:0] model_residue;
  logic [16:0] model_sum;
  logic [8:0]  model_level;
  logic [7:0]  model_fine;
  int          model_errors = 0;

  always #2 clk = ~clk;

  loop_filter filter (
    .clk, .rst_n, .enable, .early, .advance, .preset_mode, .preset_load,
    .preset_gear, .preset_band, .preset_i, .code, .integ, .band, .gear,
    .decision, .gear_timeout
  );

  dsm modulator (
    .clk, .rst_n, .enable, .restart (preset_load), .code, .fine
  );

  dsm probe (
    .clk, .rst_n, .enable (1'b1), .restart (probe_restart), .code (probe_code),
    .fine (probe_fine)
  );

  assign din = {preset_i, preset_band, preset_gear, preset_load, preset_mode, early, rst_n, clk};

  pll_ctrl_cosim top (.din, .dout);

  // Reference model of the loop modulator
  // The model samples the filter's code at the rising edge, so any extra
  // register stage or a fine code taken from the next cycle shows up here.
  assign model_sum   = {1'b0, preset_load ? 16'h0000 : model_residue} + {1'b0, code[15:0]};
  assign model_level = {1'b0, code[23:16]} + {8'd0, model_sum[16]};

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_residue <= 16'h0000;
      model_fine    <= 8'd128;
    end else if (enable || preset_load) begin
      model_residue <= model_sum[15:0];
      model_fine    <= model_level[8] ? 8'hFF : model_level[7:0];
    end
  end

  always @(negedge clk)
    if (rst_n === 1'b1 && fine !== model_fine)
      model_errors++;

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
      default: return 24'h00_2000;
    endcase
  endfunction

  function automatic logic [23:0] alpha_of(input int g);
    case (g)
      0:       return 24'h01_0000;
      1:       return 24'h00_1000;
      2:       return 24'h00_0100;
      default: return 24'h00_0004;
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

  // Synchronous load through the preset port, leaving preset mode as given
  task automatic load(input logic [23:0] value, input int g, input logic [5:0] band_value,
                      input logic mode);
    preset_mode = mode;
    preset_gear = 2'(g);
    preset_band = band_value;
    preset_i    = value;
    preset_load = 1'b1;
    step_clock();
    preset_load = 1'b0;
  endtask

  task automatic reset_all();
    rst_n  = 1'b0;
    enable = 1'b0;
    #1;
    @(negedge clk);
    rst_n  = 1'b1;
    enable = 1'b1;
  endtask

  // Wrapper fields
  function automatic logic [5:0]  top_band();     return dout[5:0];   endfunction
  function automatic logic [7:0]  top_fine();     return dout[13:6];  endfunction
  function automatic logic        top_dco_en();   return dout[14];    endfunction
  function automatic logic [1:0]  top_gear();     return dout[16:15]; endfunction
  function automatic logic [23:0] top_integ();    return dout[40:17]; endfunction
  function automatic logic        top_decision(); return dout[41];    endfunction
  function automatic logic        top_timeout();  return dout[42];    endfunction

  task automatic expect_top(input logic [5:0] band_value, input logic [7:0] fine_value,
                            input logic dco_en, input logic [1:0] gear_value,
                            input logic [23:0] integ_value, input logic decision_value,
                            input string when);
    expect_eq(top_band(), band_value, {"top band ", when});
    expect_eq(top_fine(), fine_value, {"top fine ", when});
    expect_eq(top_dco_en(), dco_en, {"top dco_en ", when});
    expect_eq(top_gear(), gear_value, {"top gear ", when});
    expect_eq(top_integ(), integ_value, {"top I ", when});
    expect_eq(top_decision(), decision_value, {"top decision ", when});
    expect_eq(top_timeout(), 1'b0, {"top gear_timeout ", when});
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
    int          alive;

    // Asynchronous reset, before any clock edge
    #1 rst_n = 1'b0;
    #0.5;
    check(^dout !== 1'bx, "top outputs known in reset");
    check(^{code, integ, band, gear, decision, gear_timeout, fine, probe_fine} !== 1'bx,
          "block outputs known in reset");
    expect_top(6'd32, 8'd128, 1'b0, 2'd0, MID_SCALE, 1'b0, "in reset");

    // Release and dco_en one edge later
    @(negedge clk);
    rst_n = 1'b1;
    #0.5;
    expect_eq(top_dco_en(), 1'b0, "dco_en before the first edge");
    @(posedge clk);
    #0.5;
    expect_eq(top_dco_en(), 1'b1, "dco_en after the first edge");
    expect_top(6'd32, 8'd128, 1'b1, 2'd0, MID_SCALE, 1'b0, "after the first edge");
    @(posedge clk);
    #0.5;
    expect_top(6'd32, 8'd144, 1'b1, 2'd0, MID_SCALE + alpha_of(0), 1'b0,
               "after the first update");
    @(negedge clk);
    enable = 1'b1;

    // Gains in every gear
    for (int g = 0; g < 4; g++) begin
      for (int pass = 0; pass < 2; pass++) begin
        base = pass == 0 ? MID_SCALE : 24'h80_A5A5;
        early = 1'b0;
        load(base, g, 6'd17, 1'b1);
        expect_eq(integ, base, $sformatf("gear %0d loaded I", g));
        expect_eq(gear, g, $sformatf("gear %0d loaded gear", g));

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

    // Saturation at both rails
    for (int g = 0; g < 4; g++) begin
      early = 1'b0;
      load(TOP - (alpha_of(g) >> 1), g, 6'd17, 1'b1);
      #0.5;
      expect_eq(code, TOP, $sformatf("gear %0d code clamps at the top", g));
      step_clock();
      expect_eq(integ, TOP, $sformatf("gear %0d I clamps at the top", g));
      step_clock();
      expect_eq(integ, TOP, $sformatf("gear %0d I holds at the top", g));
      expect_eq(fine, 8'hFF, $sformatf("gear %0d fine holds at 255", g));
      early = 1'b1;
      #0.5;
      expect_eq(code, TOP - beta_of(g), $sformatf("gear %0d code leaves the top", g));
      step_clock();
      expect_eq(integ, TOP - alpha_of(g), $sformatf("gear %0d I leaves the top", g));

      early = 1'b0;
      load(TOP - (beta_of(g) >> 1), g, 6'd17, 1'b1);
      #0.5;
      expect_eq(code, TOP, $sformatf("gear %0d code clamps before I does", g));
      step_clock();
      expect_eq(integ, TOP - (beta_of(g) >> 1) + alpha_of(g),
                $sformatf("gear %0d I below the top", g));

      early = 1'b1;
      load(alpha_of(g) >> 1, g, 6'd17, 1'b1);
      #0.5;
      expect_eq(code, 24'd0, $sformatf("gear %0d code clamps at zero", g));
      step_clock();
      expect_eq(integ, 24'd0, $sformatf("gear %0d I clamps at zero", g));
      step_clock();
      expect_eq(integ, 24'd0, $sformatf("gear %0d I holds at zero", g));
      expect_eq(fine, 8'd0, $sformatf("gear %0d fine holds at 0", g));
      early = 1'b0;
      #0.5;
      expect_eq(code, beta_of(g), $sformatf("gear %0d code leaves zero", g));
      step_clock();
      expect_eq(integ, alpha_of(g), $sformatf("gear %0d I leaves zero", g));
    end

    // Preset load and gear following preset_gear
    early = 1'b0;
    load(24'h64_8000, 2, 6'd45, 1'b1);
    expect_eq(integ, 24'h64_8000, "preset I");
    expect_eq(band, 6'd45, "preset band");
    expect_eq(gear, 2'd2, "preset gear");
    expect_eq(fine, 8'd100, "fine at the load edge");
    preset_gear = 2'd3;
    step_clock();
    expect_eq(gear, 2'd2, "preset gear waits for a reversal");
    expect_eq(integ, 24'h64_8100, "update in gear 2 before the reversal");
    early = 1'b1;
    step_clock();
    expect_eq(gear, 2'd3, "gear follows preset_gear at a reversal");
    expect_eq(integ, 24'h64_8000, "last update still in gear 2");
    expect_eq(band, 6'd45, "band held without a load");
    step_clock();
    expect_eq(integ, 24'h64_7FFC, "first update in tracking");

    preset_gear = 2'd1;
    advance = 1'b1;
    early = 1'b0;
    step_clock();
    count = 0;
    repeat (TIMEOUT + 64) begin
      step_clock();
      if (gear != 2'd1 || gear_timeout !== 1'b0)
        count++;
    end
    check(count == 0, "preset mode holds gear 1 against advance and without timeout");
    advance = 1'b0;

    preset_mode = 1'b0;
    load(24'h20_0000, 1, 6'd9, 1'b0);
    expect_eq(gear, 2'd1, "load outside preset mode sets the gear");
    expect_eq(band, 6'd9, "load outside preset mode sets the band");
    expect_eq(integ, 24'h20_0000, "load outside preset mode sets I");

    // Minimum dwell with advance held high
    advance = 1'b1;
    reset_all();
    for (int g = 0; g < 3; g++) begin
      count = 0;
      while (gear == 2'(g) && count < 4 * MIN_DWELL) begin
        step_clock();
        count++;
      end
      expect_eq(count, MIN_DWELL, $sformatf("updates in gear %0d with advance high", g));
    end
    run_cycles(4 * MIN_DWELL);
    expect_eq(gear, 2'd3, "tracking is the last gear");

    // Timeout after 2048 updates in one gear
    advance = 1'b0;
    reset_all();
    run_cycles(TIMEOUT - 1);
    expect_eq(gear_timeout, 1'b0, "no timeout after 2047 updates");
    step_clock();
    expect_eq(gear_timeout, 1'b1, "timeout after 2048 updates");
    run_cycles(100);
    expect_eq(gear_timeout, 1'b1, "timeout held while the gear stays");
    expect_eq(gear, 2'd0, "gear 0 without advance");
    advance = 1'b1;
    step_clock();
    expect_eq(gear, 2'd1, "late advance takes effect at once");
    expect_eq(gear_timeout, 1'b0, "timeout clears in the next gear");
    run_cycles(2 * MIN_DWELL);
    expect_eq(gear, 2'd3, "tracking reached");
    advance = 1'b0;
    alive = 0;
    repeat (TIMEOUT + 64) begin
      step_clock();
      if (gear_timeout !== 1'b0)
        alive++;
    end
    check(alive == 0, "no timeout in tracking");

    // Modulator averages
    check_modulator(24'h00_8000, 1);
    check_modulator(24'h00_4000, 2);
    check_modulator(24'h00_0004, 14);
    check_modulator(24'h00_FFFF, 16);
    check_modulator(24'h64_0000, 0);
    check_modulator(24'h00_0001, 16);
    check_modulator(24'h00_0100, 8);
    check_modulator(24'h7F_1235, 16);
    check_modulator(24'hFE_C000, 2);
    check_modulator(24'hFE_FFFF, 16);
    check_modulator(24'hFF_0000, 0);

    // Top: preset load of 100.5 in gear 2, then alternating decisions
    reset_all();
    early = 1'b0;
    @(posedge clk);
    @(negedge clk);
    load(24'h64_8000, 2, 6'd45, 1'b1);
    expect_top(6'd45, 8'd100, 1'b1, 2'd2, 24'h64_8000, 1'b0, "at the load edge");
    for (int n = 0; n < 4; n++) begin
      early = 1'(n % 2);
      step_clock();
      if (n % 2 == 0)
        expect_top(6'd45, 8'd102, 1'b1, 2'd2, 24'h64_8100, 1'b0, $sformatf("after update %0d", n));
      else
        expect_top(6'd45, 8'd99, 1'b1, 2'd2, 24'h64_8000, 1'b1, $sformatf("after update %0d", n));
    end

    check(model_errors == 0,
          $sformatf("modulator matched the reference on every edge (%0d mismatches)", model_errors));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
