// Reset test of pll_ctrl: every output must be known after reset
`timescale 1ns / 1ps

module tb_reset;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
  logic        rst_n;
  `include "pll_ctrl_ports.svh"

  logic [96:0] outputs;
  logic [96:0] unknown_bits = '0;
  logic [23:0] lines;
  logic [23:0] unknown_lines = '0;

  pll_ctrl dut (.*);

  assign outputs = {bus_rdata, band, fine, p, s, dco_en, div_rst, rail_bypass, locked, lol,
                    cal_done, cal_error, gear, integ, decision};
  assign lines   = {band, fine, p, s, dco_en, div_rst, rail_bypass};

  always #2 ref_clk = ~ref_clk;
  always #1.3 fb_clk = ~fb_clk;

  // Collect every bit that has been X or Z at a check
  task automatic check();
    for (int i = 0; i < 97; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_bits[i] = 1'b1;
  endtask

  task automatic bus_cycle(input logic [4:0] address, input logic [31:0] data, input logic write);
    @(negedge ref_clk);
    bus_addr  = address;
    bus_wdata = data;
    bus_write = write;
    bus_read  = !write;
    @(negedge ref_clk);
    bus_write = 1'b0;
    bus_read  = 1'b0;
  endtask

  // The lines to the DCO, the dividers and the regulator must hold their reset values
  task automatic check_lines();
    for (int i = 0; i < 24; i++)
      if (lines[i] !== 1'b0 && lines[i] !== 1'b1)
        unknown_lines[i] = 1'b1;
    if (lines !== {7'd64, 8'd128, 4'd4, 2'd0, 1'b0, 1'b1, 1'b1})
      $fatal(1, "lines to the DCO, dividers and regulator in reset are %b at %0t", lines, $time);
  endtask

  initial begin
    int count;

    // Before any clock edge only the lines to the analog core are known
    rst_n = 1'b0;
    #0.5;
    check_lines();
    repeat (3) @(posedge ref_clk);
    #0.5;
    check_lines();
    check();

    // Release, then idle cycles, reads and an enable
    @(negedge ref_clk);
    rst_n = 1'b1;
    #0.5;
    check();
    repeat (10) begin
      @(negedge ref_clk);
      check();
    end
    for (int address = 0; address <= 16; address += 4) begin
      bus_cycle(5'(address), 32'd0, 1'b0);
      check();
    end
    bus_cycle(5'h00, 32'h0000_000B, 1'b1);
    repeat (300) begin
      @(negedge ref_clk);
      check();
    end

    count = 0;
    for (int i = 0; i < 97; i++)
      count += unknown_bits[i];
    for (int i = 0; i < 24; i++)
      count += unknown_lines[i];
    $display("reset_unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
