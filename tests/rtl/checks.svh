// Pass and fail counts of a self-checking testbench
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  task automatic expect_eq(input logic [63:0] actual, input logic [63:0] expected,
                           input string what);
    check(actual === expected, $sformatf("%s is %h, expected %h", what, actual, expected));
  endtask
