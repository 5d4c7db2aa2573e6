v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable gate x = not(d and (a or b)) with a starved pull-up} 0 -300 0 0 0.3 0.3 {}
T {x goes low at once when d and a or b are high, and rises late when both a and b are low} 0 -270 0 0 0.2 0.2 {}
T {ibias mirror 2u/2u, about 5 uA} 0 60 0 0 0.2 0.2 {}
T {small logic devices, the mirror sets the delay} 400 60 0 0 0.2 0.2 {}
T {ramp capacitor} 1400 60 0 0 0.2 0.2 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=a}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=b}
C {opin.sym} -200 -120 0 0 {name=p4 lab=x}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=ibias}
C {iopin.sym} -200 -40 0 0 {name=p6 lab=vs}
C {iopin.sym} -200 0 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vs}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=top}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vs}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vs}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=top}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=series}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vs}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=series}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=x}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=foot}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=d}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=x}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=foot}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=foot}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vs}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=vs}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vs}
T {stack ties: foot follows x while d is low, series follows x while a is high} 1600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M9 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=x}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=d}
C {lab_pin.sym} 1620 30 0 0 {name=l35 lab=foot}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=series}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=a}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=x}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
