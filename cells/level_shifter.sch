v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Logic phase to vs, comes up high without vdd_logic} 0 -300 0 0 0.3 0.3 {}
T {2u inputs flip the 0.3u/1u latch at 1.08 V, -40 C} 0 60 0 0 0.2 0.2 {}
T {weak latch PMOS, long so the inputs win} 400 60 0 0 0.2 0.2 {}
T {0.3u/2u mirror of ibias, about 0.75 uA, sets q high at power-up} 800 60 0 0 0.2 0.2 {}
T {output inverter, small load on qb} 0 260 0 0 0.2 0.2 {}
T {1.2 V inverter for the complementary input} 400 260 0 0 0.2 0.2 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -200 0 0 {name=p2 lab=vdd_logic}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vs}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=vss}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=ibias}
C {opin.sym} -200 -40 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=qb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=q}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inb}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vs}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=q}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=qb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vs}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vs}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=qb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=q}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vs}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=vs}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=q}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M7 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=vs}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=out}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=vs}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=inb}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=in}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=vdd_logic}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=in}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=inb}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd_logic}
T {0.6u/1u NMOS keepers, so a pulled node also sets the other side and the input kick stays within 0.1 V of vss} 800 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M10 l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=q}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M11 l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=q}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1020 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l44 lab=vss}
