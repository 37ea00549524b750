module garbled_tb;
  initial begin
    $display("checks = 12");
    $display("failures = 3x");
    $finish;
  end
endmodule
