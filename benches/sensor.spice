* Differential MEMS sensor, bench model

* C1 = C0/(1 - x) from pad_a to pad_c, C2 = C0/(1 + x) from pad_b to pad_c
* Each gap is a charge q = C(x)*v, held on a 1 F reference capacitor as a
* voltage of q/(1 F), and the current of that capacitor is mirrored across the
* gap, so the charge is conserved while x moves. The reference dwarfs the
* simulator's cshunt, which would otherwise add to each gap.
.subckt sensor pad_a pad_b pad_c x stray=1 only_a=0 c0a=1p c0b=1p
.param cref=1
bq1 q1 0 v = v(pad_a, pad_c)/(1 - v(x))*{c0a/cref}
vq1 q1 q1r 0
cq1 q1r 0 {cref}
fq1 pad_a pad_c vq1 1

bq2 q2 0 v = v(pad_b, pad_c)/(1 + v(x))*{c0b/cref}
vq2 q2 q2r 0
cq2 q2r 0 {cref}
fq2 pad_b pad_c vq2 1

* strays to the substrate, or on pad A alone
cstray_a pad_a 0 {max(1.5p*stray, 1e-18)}
cstray_b pad_b 0 {max(1.5p*stray*(1 - only_a), 1e-18)}
cstray_c pad_c 0 {max(5p*stray*(1 - only_a), 1e-18)}
.ends sensor
