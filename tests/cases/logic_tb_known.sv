// logic_tb_known: a stand-in bench with a known result

`timescale 1ns / 1ps

module logic_tb_known;
  initial begin
    $display("logic_tb: stand-in case");
    $display("logic_tb FAIL stand-in: one planted failure");
    $display("logic_tb result: checks=3 failures=1");
    $finish;
  end
endmodule
