v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC filter between ibias and the starved mirrors} 0 -300 0 0 0.3 0.3 {}
T {The mirror drains kick their gates at every edge. The filter keeps these kicks off the OTA bias.} 0 -270 0 0 0.2 0.2 {}
T {0.3u/10u PMOS always on, about 1 MOhm. The kit rhigh failed the operating point at -40 C.} 0 60 0 0 0.2 0.2 {}
T {PMOS gate capacitor 10u/5u, tau about 0.2 us} 200 60 0 0 0.2 0.2 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=ibias}
C {opin.sym} -200 -200 0 0 {name=p2 lab=bias}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vs}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vs}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vs}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=bias}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=vs}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vs}
