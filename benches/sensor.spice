* Differential MEMS sensor, bench model

* C1 = C0/(1 - x) from pad_a to pad_c, C2 = C0/(1 + x) from pad_b to pad_c
* Each gap is a charge q = C(x)*v. A 1 pF reference capacitor carries the
* same charge scaled to volts, and its current is mirrored across the gap,
* so the charge is conserved while x moves.
.subckt sensor pad_a pad_b pad_c x stray=1 only_a=0
.param c0=1p
bq1 q1 0 v = v(pad_a, pad_c)/(1 - v(x))
vq1 q1 q1r 0
cq1 q1r 0 {c0}
fq1 pad_a pad_c vq1 1

bq2 q2 0 v = v(pad_b, pad_c)/(1 + v(x))
vq2 q2 q2r 0
cq2 q2r 0 {c0}
fq2 pad_b pad_c vq2 1

* strays to the substrate, or on pad A alone
cstray_a pad_a 0 {max(1.5p*stray, 1e-18)}
cstray_b pad_b 0 {max(1.5p*stray*(1 - only_a), 1e-18)}
cstray_c pad_c 0 {max(5p*stray*(1 - only_a), 1e-18)}
.ends sensor
