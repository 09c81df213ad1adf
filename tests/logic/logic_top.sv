// Test top for the cocotb bench: the plant reads band, fine, P, S, dco_en, div_rst
// and rail_bypass as one vector after each edge. The controller keeps every default,
// the reset values of GAINS included.
module logic_top (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic [4:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  input  logic        bus_write,
  input  logic        bus_read,
  output logic [31:0] bus_rdata,
  output logic [23:0] view,
  output logic        locked,
  output logic        lol,
  output logic        cal_done,
  output logic        cal_error,
  output logic [1:0]  gear,
  output logic [23:0] integ,
  output logic        decision
);

  logic [6:0] band;
  logic [7:0] fine;
  logic [3:0] p;
  logic [1:0] s;
  logic       dco_en;
  logic       div_rst;
  logic       rail_bypass;

  pll_ctrl ctrl (.*);

  assign view = {rail_bypass, div_rst, dco_en, s, p, fine, band};

endmodule
