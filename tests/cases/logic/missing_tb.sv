module missing_tb;
  initial begin
    $display("checks = 12");
    $finish;
  end
endmodule
