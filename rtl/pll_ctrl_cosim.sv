// Loop logic top for ngspice d_cosim, with one input and one output vector.
// The d_cosim shim walks each vector from its MSB, so the first node of the
// instance's input list is din[36] and the last one is din[0] (clk). The
// output list likewise runs from dout[42] down to dout[0] (band[0]).
//
//   din[0]      clk (reference)     dout[5:0]   band
//   din[1]      rst_n               dout[13:6]  fine
//   din[2]      early               dout[14]    dco_en
//   din[3]      preset_mode         dout[16:15] gear
//   din[4]      preset_load         dout[40:17] I (8.16)
//   din[6:5]    preset_gear         dout[41]    decision (1 = early)
//   din[12:7]   preset_band         dout[42]    gear_timeout
//   din[36:13]  preset_i (8.16)
module pll_ctrl_cosim (
  input  logic [36:0] din,
  output logic [42:0] dout
);

  logic        clk;
  logic        rst_n;
  logic        dco_en;
  logic [23:0] code;
  logic [23:0] integ;
  logic [5:0]  band;
  logic [1:0]  gear;
  logic [7:0]  fine;
  logic        decision;
  logic        gear_timeout;

  assign clk   = din[0];
  assign rst_n = din[1];

  // Release synchronizer
  // The loop starts one edge after dco_en so that the first decision comes
  // from a running DCO.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      dco_en <= 1'b0;
    else
      dco_en <= 1'b1;
  end

  loop_filter filter (
    .clk          (clk),
    .rst_n        (rst_n),
    .enable       (dco_en),
    .early        (din[2]),
    .advance      (1'b0),
    .preset_mode  (din[3]),
    .preset_load  (din[4]),
    .preset_gear  (din[6:5]),
    .preset_band  (din[12:7]),
    .preset_i     (din[36:13]),
    .code         (code),
    .integ        (integ),
    .band         (band),
    .gear         (gear),
    .decision     (decision),
    .gear_timeout (gear_timeout)
  );

  dsm modulator (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (dco_en),
    .restart (din[4]),
    .code    (code),
    .fine    (fine)
  );

  assign dout = {gear_timeout, decision, integ, gear, dco_en, fine, band};

endmodule
