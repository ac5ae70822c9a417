# Layouts for tests/kit_rules.test

Each kit_rules_*.mag is a test input: a small flat Magic layout of ihp-sg13g2, typed in by hand, in
lambda units of 10 nm (no magscale line). They are not layouts of the IP.

| file | contents | expected |
|---|---|---|
| kit_rules_clean.mag | N+ 12 um long beside a contacted tie 0.5 um away; Metal1, Metal2, Metal3 and TopMetal2 lines at legal spaces beside wide lines | PASS, LU.b 12.5 um |
| kit_rules_lub_far.mag | the same N+ 24 um long | LU.b breached at 24.5 um |
| kit_rules_lub_order_ab.mag | N+ 30 um long between two ties, and a shorter N+ box | LU.b 15.5 um at x = 15 um |
| kit_rules_lub_order_ba.mag | the same, boxes and ties listed in the other order | as above |
| kit_rules_m1e.mag | Metal1 0.5 um wide, neighbour 0.20 um away over 3 um; a 0.3 um line and a 0.8 um run at the same space | one M1.e breach: 0.20 um over 3 um |
| kit_rules_m2e.mag | Metal2 0.5 um tall, neighbour 0.22 um above over 3 um; another 0.25 um above | one M2.e breach: 0.22 um over 3 um |
| kit_rules_m3f.mag | Metal3 block 12 um wide, line 0.4 um away over 12 um; a 9 um block 0.3 um from its line | one M3.f breach: 0.4 um over 12 um |
| kit_rules_tm2.mag | TopMetal2 6 um wide, neighbour 4 um away over 60 um and over 40 um | one TM2.bR breach: 4 um over 60 um |
| kit_rules_garbled.mag | a rect with three numbers | refused |
| kit_rules_truncated.mag | no end line | refused |
