v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pad A to vs in phase s} 0 -260 0 0 0.3 0.3 {}
T {PMOS 16u does the pull to vs, same tau as the NMOS of tg_pad_vss} 200 130 0 0 0.2 0.2 {}
T {half-size dummies take the injection} 0 160 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vs}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=a}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M4 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=a}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=a}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=b}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=b}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M6 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=b}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=en}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=b}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vs}
