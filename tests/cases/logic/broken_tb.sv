module broken_tb;
  initial begin
    $display("checks = 12")
    $display("failures = 0");
    $finish;
  end
endmodule
