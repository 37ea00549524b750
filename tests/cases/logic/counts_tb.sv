module counts_tb;
  initial begin
    $display("error: a check failed");
    $display("checks = 12");
    $display("failures = 3");
    $finish;
  end
endmodule
