// The ports of pll_ctrl as testbench signals, with the inputs idle, for
// `pll_ctrl dut (.*);` in the testbenches of the whole controller. Each bench
// declares ref_clk, fb_clk and rst_n itself.
  logic        early = 1'b0;
  logic [4:0]  bus_addr = 5'd0;
  logic [31:0] bus_wdata = 32'd0;
  logic        bus_write = 1'b0;
  logic        bus_read = 1'b0;

  logic [31:0] bus_rdata;
  logic [6:0]  band;
  logic [7:0]  fine;
  logic [3:0]  p;
  logic [1:0]  s;
  logic        dco_en;
  logic        div_rst;
  logic        rail_bypass;
  logic        locked;
  logic        lol;
  logic        cal_done;
  logic        cal_error;
  logic [1:0]  gear;
  logic [23:0] integ;
  logic        decision;
