// Prints a known count
module counted_tb;
  initial begin
    $display("checks = 12");
    $display("failures = 3");
    $finish;
  end
endmodule
