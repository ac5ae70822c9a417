* guetrim bench code: the T pins for ladder code k = code (T = k xor 100000b) and TRIM_EN = ten, as the
* control nodes of benches/fixture.inc. Pins at zero are k = 32. The 50 fF and 10 kohm of each pin give
* 0.5 ns edges, so a changed code (alterparam, reset) arrives with a real edge.
.param code=32 ten=0
vc5 c5 0 {code < 32 ? 1 : 0}
vc4 c4 0 {floor(code/16) - 2*floor(code/32)}
vc3 c3 0 {floor(code/8) - 2*floor(code/16)}
vc2 c2 0 {floor(code/4) - 2*floor(code/8)}
vc1 c1 0 {floor(code/2) - 2*floor(code/4)}
vc0 c0 0 {code - 2*floor(code/2)}
vcten cten 0 {ten}
