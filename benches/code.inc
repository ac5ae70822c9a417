* ladder code on the pins

.param code=32 ten=0
vc5 c5 0 {code < 32 ? 1 : 0}
vc4 c4 0 {floor(code/16) - 2*floor(code/32)}
vc3 c3 0 {floor(code/8) - 2*floor(code/16)}
vc2 c2 0 {floor(code/4) - 2*floor(code/8)}
vc1 c1 0 {floor(code/2) - 2*floor(code/4)}
vc0 c0 0 {code - 2*floor(code/2)}
vcten cten 0 {ten}
