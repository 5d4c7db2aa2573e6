v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tapered driver for a pair of pad switches, enb leads en by one stage} 0 -300 0 0 0.3 0.3 {}
T {first stage at L = 1u into 30 fF, about a nanosecond, which sets the break-before-make gap} 0 60 0 0 0.2 0.2 {}
T {4u/2u output stages for about 60 fF of switch gates} 800 60 0 0 0.2 0.2 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=in}
C {opin.sym} -200 -200 0 0 {name=p2 lab=en}
C {opin.sym} -200 -160 0 0 {name=p3 lab=enb}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=vs}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=lM1d lab=on}
C {lab_pin.sym} -20 0 0 0 {name=lM1g lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=lM1s lab=vs}
C {lab_pin.sym} 20 0 0 0 {name=lM1b lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=1u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=lM2d lab=on}
C {lab_pin.sym} 180 0 0 0 {name=lM2g lab=in}
C {lab_pin.sym} 220 30 0 0 {name=lM2s lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=lM2b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=lM3d lab=off}
C {lab_pin.sym} 380 0 0 0 {name=lM3g lab=on}
C {lab_pin.sym} 420 -30 0 0 {name=lM3s lab=vs}
C {lab_pin.sym} 420 0 0 0 {name=lM3b lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lM4d lab=off}
C {lab_pin.sym} 580 0 0 0 {name=lM4g lab=on}
C {lab_pin.sym} 620 30 0 0 {name=lM4s lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=lM4b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=lM5d lab=enb}
C {lab_pin.sym} 780 0 0 0 {name=lM5g lab=on}
C {lab_pin.sym} 820 -30 0 0 {name=lM5s lab=vs}
C {lab_pin.sym} 820 0 0 0 {name=lM5b lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=lM6d lab=enb}
C {lab_pin.sym} 980 0 0 0 {name=lM6g lab=on}
C {lab_pin.sym} 1020 30 0 0 {name=lM6s lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=lM6b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M7 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=lM7d lab=en}
C {lab_pin.sym} 1180 0 0 0 {name=lM7g lab=off}
C {lab_pin.sym} 1220 -30 0 0 {name=lM7s lab=vs}
C {lab_pin.sym} 1220 0 0 0 {name=lM7b lab=vs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=lM8d lab=en}
C {lab_pin.sym} 1380 0 0 0 {name=lM8g lab=off}
C {lab_pin.sym} 1420 30 0 0 {name=lM8s lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=lM8b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CDELAY model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=lCDp lab=on}
C {lab_pin.sym} 1600 30 0 0 {name=lCDm lab=vss}
