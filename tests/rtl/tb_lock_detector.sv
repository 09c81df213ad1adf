// Lock detector: windows on the falling edge, miscounts, decision balance, hops and offset
`timescale 1ns / 1ps

// verilator lint_off WIDTHEXPAND

module tb_lock_detector;

  localparam int W = 128;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        restart = 1'b1;
  logic        active = 1'b0;
  logic        armed = 1'b0;
  logic [11:0] edges;
  logic        update = 1'b0;
  logic        early = 1'b0;
  logic        clear_decisions = 1'b0;
  logic        freq_lock;
  logic        balanced;
  logic        reversing;
  logic        miscount;
  logic [11:0] last_count;
  logic        hop_enable = 1'b0;
  logic [23:0] integ = 24'h80_0000;
  logic [6:0]  band = 7'd64;
  logic        hop_request;
  logic        hop_up;
  logic        no_band;
  logic        hop_applied = 1'b0;
  logic        hop_applied_up = 1'b0;
  logic [23:0] hop_applied_i = 24'd0;
  logic        offset_load = 1'b0;
  logic [23:0] offset_value = 24'd0;
  logic [23:0] offset;

  // Feedback edges per reference cycle: offset from the rising edge and dither
  real         skew = 0.0;
  real         dither = 0.0;
  bit          drop = 1'b0;
  bit          extra = 1'b0;
  bit          running = 1'b0;
  int          seed = 7;
  int          miscounts = 0;


  always #2 ref_clk = ~ref_clk;

  // Each falling edge plans the feedback edge around the next rising edge
  always @(negedge ref_clk) begin
    if (running) begin
      real shift;
      shift = skew + (dither != 0.0 ? (($urandom(seed) & 1) != 0 ? dither : -dither) : 0.0);
      seed = seed + 1;
      fork
        begin
          #(2.0 + shift);
          if (!drop)
            fb_clk = 1'b1;
          #1.0;
          fb_clk = 1'b0;
          if (extra) begin
            #0.5 fb_clk = 1'b1;
            #0.3 fb_clk = 1'b0;
          end
        end
      join_none
    end
  end

  always @(posedge ref_clk)
    if (miscount)
      miscounts++;

  feedback_counter counter (.ref_clk, .fb_clk, .rst_n, .edges);

  lock_detector detector (
    .clk (ref_clk), .rst_n, .restart, .active, .armed, .edges, .update, .early,
    .clear_decisions, .freq_lock, .balanced, .reversing, .miscount, .last_count, .hop_enable,
    .integ, .band, .hop_request, .hop_up, .no_band, .hop_applied, .hop_applied_up,
    .hop_applied_i, .offset_load, .offset_value, .offset
  );

  // Checks
  `include "checks.svh"

  task automatic cycles(input int count);
    repeat (count) @(negedge ref_clk);
  endtask

  // Start the windows one cycle after the feedback edges start, as a closing does
  task automatic start_windows();
    @(negedge ref_clk);
    restart = 1'b1;
    active  = 1'b0;
    running = 1'b1;
    @(negedge ref_clk);
    restart = 1'b0;
    active  = 1'b1;
    miscounts = 0;
  endtask

  // Decisions spread evenly, or in two blocks
  task automatic decisions(input int late, input int early_count, input bit blocks = 1'b0);
    int total;
    int spread;
    total = late + early_count;
    spread = 0;
    for (int i = 0; i < total; i++) begin
      @(negedge ref_clk);
      if (blocks) begin
        early = i >= late;
      end else begin
        spread += early_count;
        early = spread >= total;
        if (spread >= total)
          spread -= total;
      end
      update = 1'b1;
    end
    @(negedge ref_clk);
    update = 1'b0;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #3 rst_n = 1'b1;
    armed = 1'b1;

    // Edges on the rising edge, then 2 ps either side of it at random
    for (int pass = 0; pass < 3; pass++) begin
      skew   = pass == 1 ? 0.7 : 0.0;
      dither = pass == 2 ? 0.002 : 0.0;
      start_windows();
      cycles(2 + W);
      check(!freq_lock, $sformatf("pass %0d: no frequency lock after one window", pass));
      check(last_count == 12'(W), $sformatf("pass %0d: first window counted %0d", pass, last_count));
      cycles(3 * W);
      check(freq_lock, $sformatf("pass %0d: frequency lock after two windows", pass));
      check(miscounts == 0, $sformatf("pass %0d: %0d miscounts", pass, miscounts));
    end

    // A lost edge and an extra edge are miscounts, and drop frequency lock
    dither = 0.002;
    @(negedge ref_clk);
    drop = 1'b1;
    @(negedge ref_clk);
    drop = 1'b0;
    cycles(W + 4);
    check(miscounts == 1, $sformatf("lost edge: %0d miscounts", miscounts));
    check(!freq_lock, "lost edge drops frequency lock");
    cycles(2 * W + 4);
    check(freq_lock, "frequency lock back two windows after a lost edge");
    miscounts = 0;
    @(negedge ref_clk);
    extra = 1'b1;
    @(negedge ref_clk);
    extra = 1'b0;
    cycles(W + 4);
    check(miscounts == 1, $sformatf("extra edge: %0d miscounts", miscounts));
    armed = 1'b0;
    @(negedge ref_clk);
    drop = 1'b1;
    @(negedge ref_clk);
    drop = 1'b0;
    cycles(W + 4);
    check(miscounts == 1, "no miscount while disarmed");
    armed = 1'b1;

    // Balance of the last 64 decisions
    clear_decisions = 1'b1;
    @(negedge ref_clk);
    clear_decisions = 1'b0;
    decisions(20, 20);
    check(!balanced, "not balanced before 64 decisions");
    decisions(12, 12);
    check(balanced, "64 decisions summing to 0 are balanced");
    decisions(40, 24);
    check(balanced, "a sum of +16 is balanced");
    decisions(41, 23);
    check(!balanced, "a sum of +18 is not");
    decisions(23, 41);
    check(!balanced, "a sum of -18 is not");
    decisions(24, 40);
    check(balanced, "a sum of -16 is balanced");
    decisions(32, 32, 1'b1);
    check(!balanced, "a slow swing summing to 0 is not");
    check(!reversing, "nor is it reversing");

    // Reversals alone, as a gear following a supply slope makes them
    decisions(56, 8);
    check(reversing && !balanced, "a sum of +48 with 15 reversals is reversing, not balanced");
    decisions(8, 56);
    check(reversing && !balanced, "a sum of -48 with 15 reversals is reversing, not balanced");
    decisions(61, 3);
    check(!reversing, "5 reversals are not reversing");
    decisions(32, 32);
    check(reversing && balanced, "a balanced window is reversing");

    // Hop requests near the rails of I
    hop_enable = 1'b1;
    integ = 24'h1F_FFFF;
    band = 7'd50;
    #0.1;
    check(hop_request && hop_up && !no_band, "I below 32 asks for the next slower band");
    band = 7'd127;
    #0.1;
    check(!hop_request && !no_band, "band 127 keeps its fine codes below 32");
    integ = 24'h00_FFFF;
    #0.1;
    check(!hop_request && no_band, "no band left above 127 at fine code 0");
    integ = 24'hE0_0000;
    band = 7'd0;
    #0.1;
    check(!hop_request && !no_band, "band 0 keeps its fine codes from 224");
    integ = 24'hFF_0000;
    #0.1;
    check(!hop_request && no_band, "no band left below 0 at fine code 255");
    integ = 24'hE0_0000;
    band = 7'd50;
    #0.1;
    check(hop_request && !hop_up, "I at 224 asks for the next faster band");
    integ = 24'h20_0000;
    #0.1;
    check(!hop_request && !no_band, "no hop at 32");
    integ = 24'hDF_FFFF;
    #0.1;
    check(!hop_request && !no_band, "no hop just below 224");
    hop_enable = 1'b0;
    integ = 24'h1F_0000;
    #0.1;
    check(!hop_request && !no_band, "no hop while disabled");

    // Offset refined from the integrator's correction after a hop
    check(offset == 24'h96_0000, "default offset of 150 LSB");
    @(negedge ref_clk);
    offset_value = 24'h8C_0000;
    offset_load = 1'b1;
    @(negedge ref_clk);
    offset_load = 1'b0;
    check(offset == 24'h8C_0000, "offset loaded");
    // A hop up with I steady: the whole change of I goes to the offset
    integ = 24'h64_0000;
    hop_applied_i = 24'h64_0000;
    hop_applied_up = 1'b1;
    hop_applied = 1'b1;
    clear_decisions = 1'b1;
    @(negedge ref_clk);
    hop_applied = 1'b0;
    clear_decisions = 1'b0;
    integ = 24'h67_4000;
    update = 1'b1;
    cycles(255);
    check(offset == 24'h8C_0000, "offset held until 256 updates");
    cycles(1);
    check(offset == 24'h8F_4000, $sformatf("offset after a hop up is %h", offset));

    // A hop down in a ramp of 1/64 LSB a cycle: only the step of 2 LSB counts
    repeat (300) begin
      @(negedge ref_clk);
      integ = integ + 24'h400;
    end
    hop_applied_i = integ - 24'h8F_0000;
    integ = hop_applied_i;
    hop_applied_up = 1'b0;
    hop_applied = 1'b1;
    clear_decisions = 1'b1;
    @(negedge ref_clk);
    hop_applied = 1'b0;
    clear_decisions = 1'b0;
    integ = integ + 24'h02_0000;
    repeat (258) begin
      @(negedge ref_clk);
      integ = integ + 24'h400;
    end
    update = 1'b0;
    // One update of the ramp either way is within the check
    check(offset >= 24'h8D_3C00 && offset <= 24'h8D_4400,
          $sformatf("offset after a hop down in a ramp is %h", offset));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
