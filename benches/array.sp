* array: the M-2M array alone at 64 codes

.param ir=100n
xarr LIN D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 OUT DUMP VAON 0 bod_ladder_array

* supplies, the input current and the tap
vaon VAON 0 {vdd}
iin VAON lini {ir}
vlin lini LIN 0
vout OUT 0 0.6

* start-up aid: below x = -1 a conductance from 1 mS down to 1 pS holds LIN near its level, and it is
* exactly zero from there on, before any code is read
bhelp LIN 0 i = v(x) < -1 ? 1e-3*pow(10, -4.5*(v(x) + 3))*(v(LIN) - 2.3) : 0

* DUMP clamp, as in bod_ladder_ctl
vdump DUMP DUMPM 0
xmdump DUMPM DUMPM 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* switch drivers: the sweep source x walks the codes in Gray order, so one bit changes between
* neighbouring integers; that bit moves from rail to rail over the middle half of the step. Bit b steers
* its leg to OUT (D high, DB low), VAON levels through 10 kohm.
vx x 0 0
.func gbit(k, w) {floor((k + w)/(2*w)) - 2*floor(floor((k + w)/(2*w))/2)}
.func edge(x) {min(max(2*(x - floor(x)) - 0.5, 0), 1)}
.func gray(x, w) {gbit(floor(x), w) + (gbit(floor(x) + 1, w) - gbit(floor(x), w))*edge(x)}
bd5 d5s 0 v = {vdd}*gray(v(x), 32)
bd4 d4s 0 v = {vdd}*gray(v(x), 16)
bd3 d3s 0 v = {vdd}*gray(v(x), 8)
bd2 d2s 0 v = {vdd}*gray(v(x), 4)
bd1 d1s 0 v = {vdd}*gray(v(x), 2)
bd0 d0s 0 v = {vdd}*gray(v(x), 1)
bb5 b5s 0 v = {vdd}*(1 - gray(v(x), 32))
bb4 b4s 0 v = {vdd}*(1 - gray(v(x), 16))
bb3 b3s 0 v = {vdd}*(1 - gray(v(x), 8))
bb2 b2s 0 v = {vdd}*(1 - gray(v(x), 4))
bb1 b1s 0 v = {vdd}*(1 - gray(v(x), 2))
bb0 b0s 0 v = {vdd}*(1 - gray(v(x), 1))
rd5 d5s D5 10k
rd4 d4s D4 10k
rd3 d3s D3 10k
rd2 d2s D2 10k
rd1 d1s D1 10k
rd0 d0s D0 10k
rb5 b5s DB5 10k
rb4 b4s DB4 10k
rb3 b3s DB3 10k
rb2 b2s DB2 10k
rb1 b1s DB1 10k
rb0 b0s DB0 10k

* The array's operating point from rest fails gmin and source stepping at ss_cold, and ngspice's
* transient fallback left some samples with LIN at 0.11 V (doc/failures.md). So the sweep starts at
* x = -3 with LIN held by the start-up aid, releases it, and solves code 0 sixteen more times before it
* is read. Each point starts Newton from its neighbour, a sixteenth of a code away. A sweep that stops
* short writes no row, so dnl.tcl fails.
.control
save i(vout) i(vdump) i(vlin) v(LIN) v(VAON) v(x) v(D5) v(D4) v(D3) v(D2) v(D1) v(D0)
dc vx -3 63 0.0625
echo "code iout_a idump_a vlin_v iin_a" > ladder_iout.txt
let npoints = 0
let npoints = length(v(x))
if npoints ne 1057
  echo "array: the sweep stopped after $&npoints of 1057 points"
else
  let i = 0
  while i lt 64
    let p = 48 + 16*i

    * read the code from the switch lines, -1 where a line is off its rail
    let code = 0
    let off = 0
    let level = vector(6)
    let level[5] = v(D5)[p]/v(VAON)[p]
    let level[4] = v(D4)[p]/v(VAON)[p]
    let level[3] = v(D3)[p]/v(VAON)[p]
    let level[2] = v(D2)[p]/v(VAON)[p]
    let level[1] = v(D1)[p]/v(VAON)[p]
    let level[0] = v(D0)[p]/v(VAON)[p]
    let b = 0
    while b lt 6
      let code = code + (level[b] gt 0.5)*(2^b)
      let off = off + (level[b] gt 0.01)*(level[b] lt 0.99)
      let b = b + 1
    end
    if off gt 0
      let code = -1
    end

    let io = i(vout)[p]
    let id = i(vdump)[p]
    let vl = v(LIN)[p]
    let ii = i(vlin)[p]
    echo "$&code $&io $&id $&vl $&ii" >> ladder_iout.txt
    let i = i + 1
  end
end
.endc
.end
