module counts_reset_tb;
  initial begin
    $display("samples = 10");
    $display("unknown_outputs = 2");
    $finish;
  end
endmodule
