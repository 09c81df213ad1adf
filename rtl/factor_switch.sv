// Glitch-free change of the divide factor and the DCO codes on one feedback edge.
// A request, for a factor change or a band hop, crosses into the feedback domain
// by a toggle, the first feedback edge that sees it presents the new P and S, and
// from the next one, where the counters load them, band and fine come from
// feedback-domain holding registers. The acknowledgement returns on the falling
// reference edge, the loop copies the held codes on the next rising edge, and the
// outputs go back to the loop one edge later, when both inputs of the multiplexer
// agree. The switch is cleared while the counters are held, so a change cut short
// never completes at the next start.
module factor_switch (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        hold,

  // Request in the reference domain
  input  logic        request,
  input  logic [3:0]  target_p,
  input  logic [1:0]  target_s,
  input  logic [6:0]  target_band,
  input  logic [7:0]  target_fine,
  output logic        busy,
  output logic        done,

  // Codes from the reference domain
  input  logic [6:0]  ref_band,
  input  logic [7:0]  ref_fine,
  input  logic [3:0]  ref_p,
  input  logic [1:0]  ref_s,

  // Outputs to the DCO and the counters
  output logic [6:0]  band,
  output logic [7:0]  fine,
  output logic [3:0]  p,
  output logic [1:0]  s
);

  // Reference side
  logic [6:0] request_band;
  logic [7:0] request_fine;
  logic [3:0] request_p;
  logic [1:0] request_s;
  logic       request_toggle;
  logic       ack_first;
  logic       ack_second;
  logic       ack_seen;
  logic       release_pending;
  logic       release_toggle;
  logic       clear_n;

  // Feedback side
  logic       request_first;
  logic       request_second;
  logic       request_seen;
  logic       armed;
  logic       present_toggle;
  logic       load_toggle;
  logic       ack_toggle;
  logic [6:0] held_band;
  logic [7:0] held_fine;
  logic [3:0] held_p;
  logic [1:0] held_s;

  // Clear while the counters are held
  // hold comes from a reference-domain flop, so it is glitch-free, and no
  // feedback edge comes until the counters restart after it falls.
  assign clear_n = rst_n && !hold;

  // Request
  always_ff @(posedge ref_clk or negedge clear_n) begin
    if (!clear_n) begin
      request_band    <= 7'd64;
      request_fine    <= 8'd128;
      request_p       <= 4'd4;
      request_s       <= 2'd0;
      request_toggle  <= 1'b0;
      busy            <= 1'b0;
      ack_seen        <= 1'b0;
      release_pending <= 1'b0;
      release_toggle  <= 1'b0;
    end else begin
      if (request && !busy) begin
        request_band   <= target_band;
        request_fine   <= target_fine;
        request_p      <= target_p;
        request_s      <= target_s;
        request_toggle <= ~request_toggle;
        busy           <= 1'b1;
      end

      // The loop copies the held codes on this edge and its own codes
      // settle there, so the select moves one edge later
      if (done) begin
        ack_seen        <= ack_second;
        release_pending <= 1'b1;
      end
      if (release_pending) begin
        release_pending <= 1'b0;
        release_toggle  <= ~release_toggle;
        busy            <= 1'b0;
      end
    end
  end

  // Acknowledgement, flagged on the falling edge, away from a locked feedback edge
  always_ff @(negedge ref_clk or negedge clear_n) begin
    if (!clear_n) begin
      ack_first  <= 1'b0;
      ack_second <= 1'b0;
    end else begin
      ack_first  <= ack_toggle;
      ack_second <= ack_first;
    end
  end

  assign done = ack_second != ack_seen;

  // Feedback domain
  // The request data have been stable for two feedback cycles when the
  // synchronised toggle is seen, so they are sampled without further care.
  always_ff @(posedge fb_clk or negedge clear_n) begin
    if (!clear_n) begin
      request_first  <= 1'b0;
      request_second <= 1'b0;
      request_seen   <= 1'b0;
      armed          <= 1'b0;
      present_toggle <= 1'b0;
      load_toggle    <= 1'b0;
      ack_toggle     <= 1'b0;
      held_band      <= 7'd64;
      held_fine      <= 8'd128;
      held_p         <= 4'd4;
      held_s         <= 2'd0;
    end else begin
      request_first  <= request_toggle;
      request_second <= request_first;

      if (armed) begin
        load_toggle <= ~load_toggle;
        ack_toggle  <= ~ack_toggle;
        armed       <= 1'b0;
      end else if (request_second != request_seen) begin
        request_seen   <= request_second;
        held_band      <= request_band;
        held_fine      <= request_fine;
        held_p         <= request_p;
        held_s         <= request_s;
        present_toggle <= ~present_toggle;
        armed          <= 1'b1;
      end
    end
  end

  // Output selection
  // Each select is the difference of a feedback-domain and a reference-domain
  // toggle, so only one side ever moves it and it cannot glitch.
  always_comb begin
    band = load_toggle != release_toggle ? held_band : ref_band;
    fine = load_toggle != release_toggle ? held_fine : ref_fine;
    p    = present_toggle != release_toggle ? held_p : ref_p;
    s    = present_toggle != release_toggle ? held_s : ref_s;
  end

endmodule
