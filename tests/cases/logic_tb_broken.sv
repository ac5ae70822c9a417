// logic_tb_broken: a stand-in bench that does not compile

`timescale 1ns / 1ps

module logic_tb_broken;
  initial begin
    $display("logic_tb result: checks=3 failures=0")
  end
endmodule
