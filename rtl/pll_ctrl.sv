// Loop logic of the fabric clock generator, clocked by the 250 MHz reference.
// The sequencer calibrates every factor at enable, then the filter and the
// modulator turn each detector decision into new codes one reference cycle later.
// The lock detector counts feedback edges in windows of 128 cycles and asks for
// band hops, and the factor switch moves the codes and the divide factor on one
// feedback edge. Preset mode loads band, I and gear over the bus and runs timed
// gears for short transistor runs.
module pll_ctrl #(
  parameter logic [10:0] TRACKING_BETA  = 11'd64,
  parameter logic [12:0] TRACKING_ALPHA = 13'd16,
  parameter logic [23:0] HOP_OFFSET     = 24'h87_0000,
  parameter logic [23:0] GEAR0_BETA     = 24'h20_0000,
  parameter logic [23:0] GEAR0_ALPHA    = 24'h02_0000,
  parameter int          STEP_UP_RUN    = 16,
  parameter int          ARM_DELAY      = 2,
  parameter int          STEP_UP_LONG   = 64,
  parameter int          STEP_UP_LONG_GEAR1 = 128
) (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        early,

  input  logic [4:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  input  logic        bus_write,
  input  logic        bus_read,
  output logic [31:0] bus_rdata,

  output logic [6:0]  band,
  output logic [7:0]  fine,
  output logic [3:0]  p,
  output logic [1:0]  s,
  output logic        dco_en,
  output logic        div_rst,
  output logic        rail_bypass,

  output logic        locked,
  output logic        lol,
  output logic        cal_done,
  output logic        cal_error,
  output logic [1:0]  gear,
  output logic [23:0] integ,
  output logic        decision
);

  localparam logic [1:0] SOURCE_BAND = 2'd1;
  localparam logic [1:0] SOURCE_FINE = 2'd2;

  // Registers
  logic        enable;
  logic [2:0]  factor;
  logic        recalibrate;
  logic        preset_mode;
  logic [1:0]  preset_gear;
  logic        skip_cal;
  logic [6:0]  preset_band;
  logic [23:0] preset_i;
  logic [23:0] tracking_beta;
  logic [23:0] tracking_alpha;
  logic [7:0]  gear_length;
  logic        lol_clear;
  logic        hops_clear;
  logic [2:0]  cal_index;
  logic        cal_write;
  logic [2:0]  cal_windex;
  logic [6:0]  cal_wband;
  logic [23:0] cal_wi;
  logic [6:0]  cal_rband;
  logic [23:0] cal_ri;
  logic        cal_rvalid;

  // Sequencer
  logic [5:0]  cal_errors;
  logic        busy;
  logic [2:0]  factor_active;
  logic [7:0]  hops;
  logic        offset_measured;
  logic        recalibrate_pending;
  logic [3:0]  ref_p;
  logic [1:0]  ref_s;
  logic [1:0]  source;
  logic [6:0]  search_band;

  // Searches
  logic [11:0] edges;
  logic        band_start;
  logic        band_done;
  logic        band_saturated;
  logic [6:0]  band_result;
  logic [6:0]  band_trial;
  logic [7:0]  band_fine;
  logic        fine_start;
  logic        fine_done;
  logic [7:0]  fine_result;
  logic [7:0]  fine_trial;

  // Filter and modulator
  logic        filter_load;
  logic        load_keep_run;
  logic [1:0]  load_gear;
  logic [6:0]  load_band;
  logic [23:0] load_i;
  logic        filter_run;
  logic        filter_timed;
  logic [23:0] code;
  logic [6:0]  loop_band;
  logic [7:0]  loop_fine;
  logic        gear_timeout;
  logic        following;

  // Lock detector
  logic        detector_restart;
  logic        detector_active;
  logic        detector_armed;
  logic        freq_lock;
  logic        balanced;
  logic        reversing;
  logic        miscount;
  logic        hop_enable;
  logic        hop_request;
  logic        hop_up;
  logic        no_band;
  logic        hop_applied;
  logic        hop_applied_up;
  logic [23:0] hop_applied_i;
  logic        offset_load;
  logic [23:0] offset_value;
  logic [23:0] offset;

  // Factor switch
  logic        switch_request;
  logic [3:0]  switch_p;
  logic [1:0]  switch_s;
  logic [6:0]  switch_band;
  logic [7:0]  switch_fine;
  logic        switch_done;
  logic [6:0]  ref_band;
  logic [7:0]  ref_fine;
  logic [6:0]  switch_out_band;
  logic [7:0]  switch_out_fine;
  logic [3:0]  switch_out_p;
  logic [1:0]  switch_out_s;
  logic        sequencer_dco_en;
  logic        sequencer_div_rst;
  logic        sequencer_rail_bypass;

  assign cal_error = |cal_errors;

  // Tracking gains in GAINS units (beta 2^-8 LSB, alpha 2^-16 LSB)
  pll_regs #(
    .BETA_DEFAULT  (TRACKING_BETA),
    .ALPHA_DEFAULT (TRACKING_ALPHA)
  ) regs (
    .clk             (ref_clk),
    .rst_n           (rst_n),
    .bus_addr        (bus_addr),
    .bus_wdata       (bus_wdata),
    .bus_write       (bus_write),
    .bus_read        (bus_read),
    .bus_rdata       (bus_rdata),
    .enable          (enable),
    .factor          (factor),
    .recalibrate     (recalibrate),
    .preset_mode     (preset_mode),
    .preset_gear     (preset_gear),
    .skip_cal        (skip_cal),
    .preset_band     (preset_band),
    .preset_i        (preset_i),
    .live_band       (band),
    .live_i          (integ),
    .tracking_beta   (tracking_beta),
    .tracking_alpha  (tracking_alpha),
    .gear_length     (gear_length),
    .locked          (locked),
    .lol             (lol),
    .cal_done        (cal_done),
    .cal_errors      (cal_errors),
    .busy            (busy),
    .factor_active   (factor_active),
    .gear            (gear),
    .hops            (hops),
    .freq_lock       (freq_lock),
    .offset_measured (offset_measured),
    .recalibrate_pending (recalibrate_pending),
    .lol_clear       (lol_clear),
    .hops_clear      (hops_clear),
    .cal_index       (cal_index),
    .cal_write       (cal_write),
    .cal_windex      (cal_windex),
    .cal_wband       (cal_wband),
    .cal_wi          (cal_wi),
    .cal_rband       (cal_rband),
    .cal_ri          (cal_ri),
    .cal_rvalid      (cal_rvalid)
  );

  startup_sequencer #(
    .OFFSET_DEFAULT (HOP_OFFSET)
  ) sequencer (
    .clk              (ref_clk),
    .rst_n            (rst_n),
    .edges            (edges),
    .enable           (enable),
    .factor           (factor),
    .recalibrate      (recalibrate),
    .preset_mode      (preset_mode),
    .preset_gear      (preset_gear),
    .skip_cal         (skip_cal),
    .preset_band      (preset_band),
    .preset_i         (preset_i),
    .cal_index        (cal_index),
    .cal_write        (cal_write),
    .cal_windex       (cal_windex),
    .cal_wband        (cal_wband),
    .cal_wi           (cal_wi),
    .cal_rband        (cal_rband),
    .cal_ri           (cal_ri),
    .cal_rvalid       (cal_rvalid),
    .lol_clear        (lol_clear),
    .hops_clear       (hops_clear),
    .locked           (locked),
    .lol              (lol),
    .cal_done         (cal_done),
    .cal_errors       (cal_errors),
    .busy             (busy),
    .factor_active    (factor_active),
    .hops             (hops),
    .offset_measured  (offset_measured),
    .recalibrate_pending (recalibrate_pending),
    .dco_en           (sequencer_dco_en),
    .div_rst          (sequencer_div_rst),
    .rail_bypass      (sequencer_rail_bypass),
    .p                (ref_p),
    .s                (ref_s),
    .source           (source),
    .search_band      (search_band),
    .band_start       (band_start),
    .band_done        (band_done),
    .band_saturated   (band_saturated),
    .band_result      (band_result),
    .fine_start       (fine_start),
    .fine_done        (fine_done),
    .fine_result      (fine_result),
    .filter_load      (filter_load),
    .load_keep_run    (load_keep_run),
    .load_gear        (load_gear),
    .load_band        (load_band),
    .load_i           (load_i),
    .filter_run       (filter_run),
    .filter_timed     (filter_timed),
    .integ            (integ),
    .band             (loop_band),
    .gear             (gear),
    .gear_timeout     (gear_timeout),
    .following        (following),
    .detector_restart (detector_restart),
    .detector_active  (detector_active),
    .detector_armed   (detector_armed),
    .hop_enable       (hop_enable),
    .hop_applied      (hop_applied),
    .hop_applied_up   (hop_applied_up),
    .hop_applied_i    (hop_applied_i),
    .offset_load      (offset_load),
    .offset_value     (offset_value),
    .freq_lock        (freq_lock),
    .balanced         (balanced),
    .reversing        (reversing),
    .miscount         (miscount),
    .hop_request      (hop_request),
    .hop_up           (hop_up),
    .no_band          (no_band),
    .offset           (offset),
    .switch_request   (switch_request),
    .switch_p         (switch_p),
    .switch_s         (switch_s),
    .switch_band      (switch_band),
    .switch_fine      (switch_fine),
    .switch_done      (switch_done)
  );

  feedback_counter counter (
    .ref_clk (ref_clk),
    .fb_clk  (fb_clk),
    .rst_n   (rst_n),
    .edges   (edges)
  );

  band_search coarse (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .start     (band_start),
    .edges     (edges),
    .busy      (),
    .done      (band_done),
    .saturated (band_saturated),
    .band      (band_trial),
    .fine      (band_fine),
    .result    (band_result)
  );

  fine_search finer (
    .clk    (ref_clk),
    .rst_n  (rst_n),
    .start  (fine_start),
    .edges  (edges),
    .busy   (),
    .done   (fine_done),
    .fine   (fine_trial),
    .result (fine_result)
  );

  // Gear 0 gains in 2^-16 LSB, step-up after STEP_UP_RUN equal decisions
  loop_filter #(
    .GEAR0_BETA   (GEAR0_BETA),
    .GEAR0_ALPHA  (GEAR0_ALPHA),
    .STEP_UP_RUN  (STEP_UP_RUN),
    .STEP_UP_LONG (STEP_UP_LONG),
    .STEP_UP_LONG_GEAR1 (STEP_UP_LONG_GEAR1),
    .ARM_DELAY    (ARM_DELAY)
  ) filter (
    .clk            (ref_clk),
    .rst_n          (rst_n),
    .run            (filter_run),
    .early          (early),
    .advance        (freq_lock && balanced),
    .holding        (freq_lock && reversing),
    .timed          (filter_timed),
    .gear_length    (gear_length),
    .tracking_beta  (tracking_beta),
    .tracking_alpha (tracking_alpha),
    .load           (filter_load),
    .load_keep_run  (load_keep_run),
    .load_gear      (load_gear),
    .load_band      (load_band),
    .load_i         (load_i),
    .code           (code),
    .integ          (integ),
    .band           (loop_band),
    .gear           (gear),
    .decision       (decision),
    .following      (following),
    .gear_timeout   (gear_timeout)
  );

  dsm modulator (
    .clk     (ref_clk),
    .rst_n   (rst_n),
    .enable  (filter_run),
    .restart (filter_load),
    .code    (code),
    .fine    (loop_fine)
  );

  lock_detector #(
    .OFFSET_DEFAULT (HOP_OFFSET)
  ) detector (
    .clk              (ref_clk),
    .rst_n            (rst_n),
    .restart          (detector_restart),
    .active           (detector_active),
    .armed            (detector_armed),
    .edges            (edges),
    .update           (filter_run),
    .early            (early),
    .clear_decisions  (filter_load),
    .freq_lock        (freq_lock),
    .balanced         (balanced),
    .reversing        (reversing),
    .miscount         (miscount),
    .last_count       (),
    .hop_enable       (hop_enable),
    .integ            (integ),
    .band             (loop_band),
    .hop_request      (hop_request),
    .hop_up           (hop_up),
    .no_band          (no_band),
    .hop_applied      (hop_applied),
    .hop_applied_up   (hop_applied_up),
    .hop_applied_i    (hop_applied_i),
    .offset_load      (offset_load),
    .offset_value     (offset_value),
    .offset           (offset)
  );

  // Codes in the reference domain
  always_comb begin
    case (source)
      SOURCE_BAND: begin ref_band = band_trial;  ref_fine = band_fine;  end
      SOURCE_FINE: begin ref_band = search_band; ref_fine = fine_trial; end
      default:     begin ref_band = loop_band;   ref_fine = loop_fine;  end
    endcase
  end

  factor_switch switcher (
    .ref_clk     (ref_clk),
    .fb_clk      (fb_clk),
    .rst_n       (rst_n),
    .hold        (sequencer_div_rst),
    .request     (switch_request),
    .target_p    (switch_p),
    .target_s    (switch_s),
    .target_band (switch_band),
    .target_fine (switch_fine),
    .busy        (),
    .done        (switch_done),
    .ref_band    (ref_band),
    .ref_fine    (ref_fine),
    .ref_p       (ref_p),
    .ref_s       (ref_s),
    .band        (switch_out_band),
    .fine        (switch_out_fine),
    .p           (switch_out_p),
    .s           (switch_out_s)
  );

  // Lines to the DCO and the dividers
  // Every reference-domain flop takes its reset on a reference edge, so these
  // lines are forced from rst_n itself. The ring is off, the dividers are held
  // and the codes are the reset codes from the moment reset is asserted, even
  // before the reference runs. The regulator's bypass is closed over the same span.
  assign dco_en      = rst_n && sequencer_dco_en;
  assign div_rst     = !rst_n || sequencer_div_rst;
  assign rail_bypass = !rst_n || sequencer_rail_bypass;
  assign band        = rst_n ? switch_out_band : 7'd64;
  assign fine        = rst_n ? switch_out_fine : 8'd128;
  assign p           = rst_n ? switch_out_p : 4'd4;
  assign s           = rst_n ? switch_out_s : 2'd0;

endmodule
