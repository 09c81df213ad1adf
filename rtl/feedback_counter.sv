// Counts feedback edges and hands the total to the reference domain. The count
// crosses as a Gray code sampled twice on the falling reference edge, so a sample
// is never off by more than one and a locked feedback edge, which sits on the
// rising reference edge, is half a period away from every sample.
module feedback_counter #(
  parameter int WIDTH = 12
) (
  input  logic             ref_clk,
  input  logic             fb_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] edges
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_first;
  logic [WIDTH-1:0] gray_second;

  // Feedback domain
  assign count_next = count + 1'b1;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

  // Reference domain, falling edge
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_first  <= '0;
      gray_second <= '0;
    end else begin
      gray_first  <= gray;
      gray_second <= gray_first;
    end
  end

  // Gray to binary
  for (genvar i = 0; i < WIDTH; i++) begin : to_binary
    assign edges[i] = ^gray_second[WIDTH-1:i];
  end

endmodule
