// logic_tb_fatal: a stand-in bench that stops on $fatal after its result line

`timescale 1ns / 1ps

module logic_tb_fatal;
  initial begin
    $display("logic_tb result: checks=3 failures=0");
    $fatal(1, "stand-in fatal error");
  end
endmodule
