v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-starved inverter, output rises late and falls at once} 0 -300 0 0 0.3 0.3 {}
T {ibias mirror 1u/2u, about 2.5 uA, twice the short delay} 0 60 0 0 0.2 0.2 {}
T {PMOS gate capacitor sets the ramp with the mirror current} 600 60 0 0 0.2 0.2 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=in}
C {opin.sym} -200 -200 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=vs}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vs}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vs}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vs}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=out}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vs}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vs}
