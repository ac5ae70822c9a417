* guetrim stand-in with a known trip and hysteresis (test input, not the IP)
* Written for tests/benches.test, which runs the project's own decks and scripts on it in
* place of spice/guetrim.spice. Behaviour, from the parameters:
*   k = T xor 32, each pin read against half the core rail; TRIM_EN read the same way, smoothly
*   over 10 mV so that its 1 us edge in scripts/trim.tcl gives the step control no jump
*   falling trip  trip(k) = 1.8 VREF + sioff - (k - 32) silsb + (k > sikbad ? sibad silsb : 0)
*                 plus silsb/2 while TRIM_EN is high (the trim offset)
*   release       trip(k) + sihyst while TRIM_EN is low, trip(k) while it is high
*   RST_N = VAON x ok x not TRIM_EN, DET = VCORE x ok, ok delayed by an RC of sitau; TAP divides VCORE
*   HYST = VAON while the release threshold is in force, COMP = VAON x a decision 2 mV wide (outside
*   the loop, so it leaves its rail only near a threshold), LIN and NB at fixed levels, and IU and
*   the two halves of IR as node voltages (50 nA reads 50n V) for the scripts' current checks
.param sioff = 0 silsb = 2.344m sihyst = 30m sikbad = 99 sibad = 2 sitau = 1u
.subckt guetrim VAON VCORE VSS VREF T5 T4 T3 T2 T1 T0 TRIM_EN RST_N DET
* code and mode from the pins
bk k VSS v = 32*(1 - u(v(T5) - v(VCORE)/2)) + 16*u(v(T4) - v(VCORE)/2) + 8*u(v(T3) - v(VCORE)/2)
+ + 4*u(v(T2) - v(VCORE)/2) + 2*u(v(T1) - v(VCORE)/2) + u(v(T0) - v(VCORE)/2)
bten ten VSS v = 0.5*(1 + tanh((v(TRIM_EN) - v(VCORE)/2)/10m))
* falling trip and the threshold in force
btrip trip VSS v = 1.8*v(VREF) + sioff - (v(k) - 32)*silsb + sibad*silsb*u(v(k) - sikbad - 0.5)
+ + v(ten)*silsb/2
bth th VSS v = v(trip) + sihyst*(1 - v(ten))*(1 - v(okd))
* decision, delayed by an RC of sitau
bdec dec VSS v = 0.5*(1 + tanh((v(VCORE) - v(th))/20u))
rdec dec okd 1k
cdec okd VSS {sitau*1e-3}
* a resistive tap, for the settling checks
rtapt VCORE TAP 1.5meg
rtapb TAP VSS 1.875meg
* the nodes the static scripts read
bhyst hyst VSS v = v(VAON)*(1 - v(okd))*(1 - v(ten))
bcomp comp VSS v = v(VAON)*0.5*(1 + tanh((v(VCORE) - v(th))/2m))
blin lin VSS v = 2.2
bnb nb VSS v = 0.6
biref iref VSS v = 50n
bir1 ir1 VSS v = 50n
bir2 ir2 VSS v = 50n
* outputs
brst RST_N VSS v = v(VAON)*v(okd)*(1 - v(ten))
bdet DET VSS v = v(VCORE)*v(okd)
.ends guetrim
