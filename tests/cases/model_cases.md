# Logs for tests/model.test

Each model_*.log is a test input in the form of a log that scripts/model.tcl reads: ngspice's logs of its
three decks (the comparator block with the divider, the ladder block, the whole circuit) and the Icarus log
of the model's bench. They were taken from `signoff sim signoff/guetrim.toml model --corner tt` (schematic
blocks, extracted ladder array) and are kept as fixed text, not regenerated. The ladder log is cut down to
the lines the script reads and ngspice's first notes; the Icarus log's path is made relative. The garbled,
unreleased, unsettled and above-the-window cases are made from these texts inside tests/model.test.

| file | run | expected |
|---|---|---|
| model_comp_tt.log | comp.sp at tt, with the hysteresis sink in bod_comp and INP's current read | VOS -1.2914 mV, VSHIFT 6.4012 mV, IHYST 12.6553 nA, TDELAY 2.5532 us, Rt 1.64234 Mohm, Rb 2.05292 Mohm; hysteresis 32.830 mV (block) and 32.817 mV (model) |
| model_ladder_tt.log | ladder.sp at tt, cut down | 64 currents (code 32: 49.9763 nA), IR 99.9664 nA, sink 50.0611 nA, trim sink 0.7841 nA |
| model_whole_tt.log | whole.sp at tt | trips 1.15963, 1.07755 and 0.998029 V at codes 0, 32 and 63 |
| model_rnm_tt.log | the model's bench at tt | trips 1.1596490, 1.0775710 and 0.9980280 V: worst 0.021 mV at code 32 |
