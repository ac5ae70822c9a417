# Inputs of tests/logic_tb.test

The logs are the output of vvp on the two testbenches that scripts/logic_tb.tcl runs. They are fixed
text and are not regenerated. The stand-in benches (`logic_tb_*.sv`) are test inputs, not the product.

| file | how it was made | expected |
|---|---|---|
| logic_tb_ok.log | benches/logic_tb.sv on the clean logic | checks 612, failures 0 |
| logic_tb_verify_wrap.log | benches/logic_tb.sv with tests/faults/logic_verify_wrap.patch applied | checks 612, failures 16, each named |
| logic_tb_truncated.log | logic_tb_ok.log cut before its result line, the last line cut short | refused: no result line |
| logic_tb_garbled.log | logic_tb_ok.log with its check count written as "6l2" | refused: garbled result line |
| logic_tb_swapped.log | logic_tb_ok.log with its two counts in the other order | refused: garbled result line |
| logic_reset_ok.log | benches/logic_reset_tb.sv on the clean logic | starts 17, checks 170, unknowns 0 |
| logic_reset_done_unreset.log | benches/logic_reset_tb.sv with DONE left out of trim_sar's reset | unknowns 10 (DONE in the 10 checks of the all-X start) |
| logic_reset_truncated.log | logic_reset_ok.log cut after eight lines | refused: no result line |
| logic_tb_known.sv | stand-in bench: one named failure, result line | checks 3, failures 1 |
| logic_tb_fatal.sv | stand-in bench: a result line, then $fatal | refused: vvp exits non-zero |
| logic_tb_broken.sv | stand-in bench with a missing semicolon | refused: iverilog fails |
