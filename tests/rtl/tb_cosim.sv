// The d_cosim wrapper's bit map against the named outputs of pll_ctrl
`timescale 1ns / 1ps

module tb_cosim;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n = 1'b1;
  `include "pll_ctrl_ports.svh"

  logic [42:0] din;
  logic [54:0] dout;
  int          mismatches = 0;
  int          samples = 0;
  int          bypassed_running = 0;


  always #2 ref_clk = ~ref_clk;
  always #1.9 fb_clk = ~fb_clk;

  pll_ctrl reference (.*);

  assign din = {bus_read, bus_write, bus_wdata, bus_addr, early, rst_n, fb_clk, ref_clk};

  pll_ctrl_cosim wrapper (.din, .dout);

  // Fields at the positions of the wrapper's table
  always @(negedge ref_clk) begin
    samples++;
    if (dout[6:0] !== band || dout[14:7] !== fine || dout[18:15] !== p || dout[20:19] !== s
        || dout[21] !== dco_en || dout[22] !== div_rst || dout[24:23] !== gear
        || dout[25] !== locked || dout[26] !== lol || dout[27] !== cal_done
        || dout[28] !== cal_error || dout[52:29] !== integ || dout[53] !== decision
        || dout[54] !== rail_bypass)
      mismatches++;
    if (rail_bypass && dco_en)
      bypassed_running++;
  end

  `include "checks.svh"

  task automatic write(input logic [4:0] address, input logic [31:0] data);
    @(negedge ref_clk);
    bus_addr  = address;
    bus_wdata = data;
    bus_write = 1'b1;
    @(negedge ref_clk);
    bus_write = 1'b0;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;

    // Preset mode at band 45, I = 100.5, then decisions that alternate in pairs.
    // The release opens the bypass on the edge that starts the DCO.
    write(5'h08, {1'b0, 24'h64_8000, 7'd45});
    write(5'h0C, {8'd6, 13'd64, 11'd128});
    check(rail_bypass && !dco_en, "bypass held until the preset run");
    write(5'h00, 32'h0000_00AB);
    repeat (40) begin
      @(negedge ref_clk);
      early = ($time / 8) % 2 == 1;
    end
    check(band == 7'd45, "preset band reached the output");
    check(gear == 2'd3, "timed gears reached tracking");
    check(!rail_bypass && dco_en && bypassed_running == 0,
          $sformatf("bypass open with the release, %0d cycles of overlap", bypassed_running));
    check(samples > 40 && mismatches == 0,
          $sformatf("%0d of %0d samples differ from the table", mismatches, samples));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

endmodule
