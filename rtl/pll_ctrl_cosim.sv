// Loop logic top for ngspice d_cosim, with one input and one output vector.
// The d_cosim shim walks each vector from its MSB, so the first node of the
// instance's input list is din[42] and the last one is din[0] (ref_clk). The
// output list likewise runs from dout[54] down to dout[0] (band[0]).
//
//   din[0]      ref_clk             dout[6:0]    band
//   din[1]      fb_clk              dout[14:7]   fine
//   din[2]      rst_n               dout[18:15]  p
//   din[3]      early               dout[20:19]  s
//   din[8:4]    bus_addr            dout[21]     dco_en
//   din[40:9]   bus_wdata           dout[22]     div_rst
//   din[41]     bus_write           dout[24:23]  gear
//   din[42]     bus_read            dout[25]     locked
//                                   dout[26]     lol
//                                   dout[27]     cal_done
//                                   dout[28]     cal_error
//                                   dout[52:29]  I (8.16)
//                                   dout[53]     decision (1 = early)
//                                   dout[54]     rail_bypass
module pll_ctrl_cosim (
  input  logic [42:0] din,
  output logic [54:0] dout
);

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

  pll_ctrl ctrl (
    .ref_clk     (din[0]),
    .fb_clk      (din[1]),
    .rst_n       (din[2]),
    .early       (din[3]),
    .bus_addr    (din[8:4]),
    .bus_wdata   (din[40:9]),
    .bus_write   (din[41]),
    .bus_read    (din[42]),
    .bus_rdata   (bus_rdata),
    .band        (band),
    .fine        (fine),
    .p           (p),
    .s           (s),
    .dco_en      (dco_en),
    .div_rst     (div_rst),
    .rail_bypass (rail_bypass),
    .locked      (locked),
    .lol         (lol),
    .cal_done    (cal_done),
    .cal_error   (cal_error),
    .gear        (gear),
    .integ       (integ),
    .decision    (decision)
  );

  assign dout = {rail_bypass, decision, integ, cal_error, cal_done, lol, locked, gear, div_rst,
                 dco_en, s, p, fine, band};

endmodule
