* guetrim bench fixture

xdut vaon vcore 0 vref t5 t4 t3 t2 t1 t0 trim_en rst_n det guetrim
rvaon vaon_s vaon 1
rvcore vcore_s vcore 1
rvref vref_s vref 10k
bt5 t5d 0 v = v(vcore)*v(c5)
bt4 t4d 0 v = v(vcore)*v(c4)
bt3 t3d 0 v = v(vcore)*v(c3)
bt2 t2d 0 v = v(vcore)*v(c2)
bt1 t1d 0 v = v(vcore)*v(c1)
bt0 t0d 0 v = v(vcore)*v(c0)
bten tend 0 v = v(vcore)*v(cten)
rt5 t5d t5 10k
rt4 t4d t4 10k
rt3 t3d t3 10k
rt2 t2d t2 10k
rt1 t1d t1 10k
rt0 t0d t0 10k
rten tend trim_en 10k
ct5 t5 0 50f
ct4 t4 0 50f
ct3 t3 0 50f
ct2 t2 0 50f
ct1 t1 0 50f
ct0 t0 0 50f
cten trim_en 0 50f
crst rst_n 0 1p
cdet det 0 10f
