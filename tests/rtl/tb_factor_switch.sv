// Factor switch: P and S one feedback edge ahead, codes on the load edge, release one edge
// after the copy, and a clean restart after the counters are held
`timescale 1ns / 1ps

// verilator lint_off WIDTHEXPAND

module tb_factor_switch;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       hold = 1'b0;
  logic       request = 1'b0;
  logic [3:0] target_p = 4'd0;
  logic [1:0] target_s = 2'd0;
  logic [6:0] target_band = 7'd0;
  logic [7:0] target_fine = 8'd0;
  logic       busy;
  logic       done;
  logic [6:0] ref_band = 7'd20;
  logic [7:0] ref_fine = 8'd100;
  logic [3:0] ref_p = 4'd8;
  logic [1:0] ref_s = 2'd0;
  logic [6:0] band;
  logic [7:0] fine;
  logic [3:0] p;
  logic [1:0] s;

  real        fb_skew = 0.0;
  int         fb_edges = 0;
  realtime    fb_time = 0.0;
  realtime    ref_time = 0.0;
  int         p_edge;
  int         band_edge;
  int         fine_edge;
  int         changes_off_edge;
  int         ref_edges = 0;
  int         copy_edge;
  int         release_edge;
  int         dones = 0;


  always #2 ref_clk = ~ref_clk;

  // Feedback edges sit fb_skew after each rising reference edge, as in lock,
  // and stop while the counters are held
  always @(posedge ref_clk) begin
    if (!hold) fork
      begin
        #(fb_skew);
        fb_clk = 1'b1;
        #1.5;
        fb_clk = 1'b0;
      end
    join_none
  end

  always @(posedge fb_clk) begin
    fb_edges++;
    fb_time = $realtime;
  end

  always @(posedge ref_clk)
    ref_time = $realtime;

  factor_switch switcher (.*);

  // Every output change must land on a feedback edge, except the release, which must not change anything
  always @(p or s) begin
    if ($realtime != fb_time)
      changes_off_edge++;
    if (p == target_p && p_edge < 0)
      p_edge = fb_edges;
  end

  always @(band or fine) begin
    if ($realtime != fb_time)
      changes_off_edge++;
    if (band == target_band && band_edge < 0)
      band_edge = fb_edges;
    if (fine == target_fine && fine_edge < 0)
      fine_edge = fb_edges;
  end

  // Checks
  `include "checks.svh"

  // The loop takes the held codes on the edge that flags done
  always @(posedge ref_clk) begin
    ref_edges++;
    if (done) begin
      dones++;
      copy_edge = ref_edges;
      ref_band <= target_band;
      ref_fine <= target_fine;
      ref_p    <= target_p;
      ref_s    <= target_s;
    end
  end

  // Reference edge on which the outputs go back to the loop
  always @(switcher.release_toggle)
    release_edge = ref_edges;

  task automatic switch_to(input logic [3:0] new_p, input logic [1:0] new_s,
                           input logic [6:0] new_band, input logic [7:0] new_fine,
                           input string what);
    int waited;
    bit moves_ps;

    moves_ps = new_p != p || new_s != s;
    p_edge = -1;
    band_edge = -1;
    fine_edge = -1;
    copy_edge = -1;
    release_edge = -1;
    changes_off_edge = 0;
    @(negedge ref_clk);
    target_p    = new_p;
    target_s    = new_s;
    target_band = new_band;
    target_fine = new_fine;
    request     = 1'b1;
    @(negedge ref_clk);
    request = 1'b0;
    check(busy, {what, ": busy after the request"});
    waited = 0;
    while (busy && waited < 20) begin
      @(negedge ref_clk);
      waited++;
    end
    check(!busy, {what, ": done within 20 cycles"});
    repeat (4) @(negedge ref_clk);

    check(p == new_p && s == new_s && ref_p == new_p, {what, ": P and S at the target after release"});
    check(band == new_band && fine == new_fine, {what, ": codes at the target after release"});
    check(changes_off_edge == 0,
          $sformatf("%s: %0d output changes away from a feedback edge", what, changes_off_edge));
    if (moves_ps)
      check(band_edge == p_edge + 1,
            $sformatf("%s: P on edge %0d, band on edge %0d", what, p_edge, band_edge));
    check(fine_edge == band_edge,
          $sformatf("%s: band on edge %0d, fine on edge %0d", what, band_edge, fine_edge));
    check(copy_edge > 0 && release_edge == copy_edge + 1,
          $sformatf("%s: codes copied on reference edge %0d, select back on edge %0d",
                    what, copy_edge, release_edge));
  endtask

  // A request cut short by holding the counters after some reference cycles
  task automatic cut_short(input int cycles, input bit p_moved, input bit band_moved,
                           input string what);
    logic [6:0] loop_band;
    logic [3:0] loop_p;
    int         dones_before;

    loop_band = ref_band;
    loop_p = ref_p;
    @(negedge ref_clk);
    target_p    = loop_p == 4'd8 ? 4'd5 : 4'd8;
    target_s    = 2'd0;
    target_band = loop_band + 7'd40;
    target_fine = 8'd9;
    request     = 1'b1;
    @(negedge ref_clk);
    request = 1'b0;
    repeat (cycles) @(negedge ref_clk);
    check((p != loop_p) == p_moved && (band != loop_band) == band_moved,
          $sformatf("%s: P %0d and band %0d when the counters are held", what, p, band));
    hold = 1'b1;
    dones_before = dones;
    #0.1;
    check(!busy && p == loop_p && band == loop_band,
          {what, ": outputs back to the loop as soon as the counters are held"});
    repeat (3) @(negedge ref_clk);
    hold = 1'b0;
    repeat (20) @(negedge ref_clk);
    check(dones == dones_before && ref_p == loop_p && ref_band == loop_band,
          {what, ": the cut change never completes"});
    check(!busy && p == loop_p && s == ref_s && band == loop_band && fine == ref_fine,
          {what, ": outputs follow the loop after the restart"});
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #3 rst_n = 1'b1;

    // Before any request the outputs follow the loop
    repeat (3) @(negedge ref_clk);
    check(band == 7'd20 && fine == 8'd100 && p == 4'd8 && s == 2'd0, "outputs follow the loop");

    // Factor changes with feedback edges just after, on and before the rising edge
    fb_skew = 0.002;
    switch_to(4'd4, 2'd1, 7'd33, 8'd77, "16 to 9");
    fb_skew = 0.0;
    switch_to(4'd6, 2'd0, 7'd27, 8'd140, "9 to 12");
    fb_skew = 3.998;
    switch_to(4'd8, 2'd0, 7'd12, 8'd55, "12 to 16");

    // A band hop keeps P and S
    fb_skew = 0.5;
    switch_to(4'd8, 2'd0, 7'd13, 8'd205, "hop");

    // Counters held before P moves, between P and the codes, and after the codes
    cut_short(1, 1'b0, 1'b0, "held before P");
    cut_short(2, 1'b1, 1'b0, "held after P");
    cut_short(3, 1'b1, 1'b1, "held after the codes");
    switch_to(4'd5, 2'd0, 7'd70, 8'd31, "first change after the restarts");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
