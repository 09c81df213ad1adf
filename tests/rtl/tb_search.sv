// Band and fine search on a counted plant: a capacitive DCO model divided by N
`timescale 1ns / 1ps

// verilator lint_off WIDTHEXPAND

module tb_search;

  localparam real FINE_UNIT = 0.00035;
  localparam real BAND_UNIT = 150 * FINE_UNIT;
  localparam int  N         = 16;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        band_start = 1'b0;
  logic        fine_start = 1'b0;
  logic [11:0] edges;
  logic        band_busy;
  logic        band_done;
  logic        saturated;
  logic [6:0]  band_trial;
  logic [7:0]  band_fine;
  logic [6:0]  band_result;
  logic        fine_busy;
  logic        fine_done;
  logic [7:0]  fine_trial;
  logic [7:0]  fine_result;

  logic [6:0]  band_code;
  logic [7:0]  fine_code;
  real         top_hz = 6.8e9;


  always #2 ref_clk = ~ref_clk;

  feedback_counter counter (.ref_clk, .fb_clk, .rst_n, .edges);

  band_search coarse (
    .clk (ref_clk), .rst_n, .start (band_start), .edges, .busy (band_busy),
    .done (band_done), .saturated, .band (band_trial), .fine (band_fine),
    .result (band_result)
  );

  fine_search finer (
    .clk (ref_clk), .rst_n, .start (fine_start), .edges, .busy (fine_busy),
    .done (fine_done), .fine (fine_trial), .result (fine_result)
  );

  // Codes reach the DCO from whichever search runs
  assign band_code = fine_busy ? band_result : band_trial;
  assign fine_code = fine_busy ? fine_trial : band_fine;

  // DCO frequency and the divided clock
  function automatic real dco_hz(input int b, input real f);
    return top_hz / (1.0 + b * BAND_UNIT + (255.0 - f) * FINE_UNIT);
  endfunction

  initial begin
    forever begin
      #(0.5e9 * N / dco_hz(band_code, real'(fine_code)));
      fb_clk = ~fb_clk;
    end
  end

  // Checks
  `include "checks.svh"

  // Fine code that reaches a frequency in a band, fractional and unclamped
  function automatic real fine_for(input int b, input real target);
    return 255.0 - (top_hz / target - 1.0 - b * BAND_UNIT) / FINE_UNIT;
  endfunction

  task automatic search(input real target, output int b, output int f, output bit sat);
    @(negedge ref_clk);
    band_start = 1'b1;
    @(negedge ref_clk);
    band_start = 1'b0;
    @(posedge band_done);
    @(negedge ref_clk);
    b   = band_result;
    sat = saturated;
    fine_start = 1'b1;
    @(negedge ref_clk);
    fine_start = 1'b0;
    @(posedge fine_done);
    @(negedge ref_clk);
    f = fine_result;
  endtask

  // A target given as a band position: band b at fine code 128 + shift
  task automatic reachable(input real position, input real shift);
    int  b;
    int  f;
    bit  sat;
    real exact;
    real count_lsb;

    // Place 4.0 GHz at the given point of the table
    top_hz = 4.0e9 * (1.0 + position * BAND_UNIT + (127.0 - shift) * FINE_UNIT);
    search(N * 250e6, b, f, sat);
    exact = fine_for(b, N * 250e6);
    count_lsb = (1.0 / 512.0) / (FINE_UNIT * dco_hz(b, exact) / top_hz);
    check(!sat, $sformatf("band %0.2f: not saturated", position));
    check(exact >= 16.0 && exact <= 239.0,
          $sformatf("band %0.2f: kept band %0d needs fine %0.1f", position, b, exact));
    check(f <= exact + 1.0 && f >= exact - count_lsb - 1.0,
          $sformatf("band %0.2f: fine %0d against %0.1f (one count is %0.1f LSB)",
                    position, f, exact, count_lsb));
  endtask

  task automatic saturation(input real band0_top_hz, input bit expected, input int expected_band,
                            input string what);
    int b;
    int f;
    bit sat;

    top_hz = band0_top_hz;
    @(negedge ref_clk);
    band_start = 1'b1;
    @(negedge ref_clk);
    band_start = 1'b0;
    @(posedge band_done);
    @(negedge ref_clk);
    check(saturated == expected, $sformatf("%s: saturated is %0d", what, saturated));
    check(band_result == 7'(expected_band), $sformatf("%s: band %0d", what, band_result));
    f = 0;
    b = 0;
    sat = 0;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #3 rst_n = 1'b1;

    // Targets across the table, on bands and midway between them
    reachable(12.0, 0.0);
    reachable(12.5, 0.0);
    reachable(40.5, 0.0);
    reachable(70.0, 60.0);
    reachable(100.5, -40.0);
    reachable(3.0, 100.0);

    // Band 0 judged at fine 255: 4.15 GHz reaches 4.0, 3.9 GHz does not. At 4.3 GHz
    // band 1 is nearer at mid-scale and no judgement is needed.
    saturation(4.3e9, 1'b0, 1, "band 0 up to 4.3 GHz");
    saturation(4.15e9, 1'b0, 0, "band 0 up to 4.15 GHz");
    saturation(3.9e9, 1'b1, 0, "band 0 up to 3.9 GHz");

    // Band 127 judged at fine 0
    top_hz = 1.0;
    top_hz = 1.03 * 4.0e9 / dco_hz(127, 0.0);
    @(negedge ref_clk);
    band_start = 1'b1;
    @(negedge ref_clk);
    band_start = 1'b0;
    @(posedge band_done);
    @(negedge ref_clk);
    check(saturated && band_result == 7'd127, "band 127 above the target saturates");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
