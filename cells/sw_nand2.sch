v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NAND on vs} 0 -300 0 0 0.3 0.3 {}
T {1u series NMOS, minimum-length PMOS} 0 60 0 0 0.2 0.2 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -200 0 0 {name=p2 lab=b}
C {opin.sym} -200 -160 0 0 {name=p3 lab=y}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=vs}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=lM1d lab=y}
C {lab_pin.sym} -20 0 0 0 {name=lM1g lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=lM1s lab=vs}
C {lab_pin.sym} 20 0 0 0 {name=lM1b lab=vs}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=lM2d lab=y}
C {lab_pin.sym} 180 0 0 0 {name=lM2g lab=b}
C {lab_pin.sym} 220 -30 0 0 {name=lM2s lab=vs}
C {lab_pin.sym} 220 0 0 0 {name=lM2b lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=lM3d lab=y}
C {lab_pin.sym} 380 0 0 0 {name=lM3g lab=a}
C {lab_pin.sym} 420 30 0 0 {name=lM3s lab=stack}
C {lab_pin.sym} 420 0 0 0 {name=lM3b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lM4d lab=stack}
C {lab_pin.sym} 580 0 0 0 {name=lM4g lab=b}
C {lab_pin.sym} 620 30 0 0 {name=lM4s lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=lM4b lab=vss}
