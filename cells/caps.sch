v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {C3: 4 x 40.8 um units, 10.0 pF} -20 -120 0 0 0.25 0.25 {}
T {C4: 3 x 60 um and one 40 um unit, 18.6 pF, keeps the loop gain k at x = 0.4 within 0.2 to 0.95 over corners and strays} 380 -120 0 0 0.25 0.25 {}
T {Cc: 51.6 um, 4.0 pF, bottom plate on the driven node n} 1000 -120 0 0 0.25 0.25 {}
T {C_att: 44.7 um, 3.0 pF on n} 1200 -120 0 0 0.25 0.25 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=m}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=h}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=n}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=p}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vss}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vr}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C3_1 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=m}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C3_2 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=m}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3_3 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=m}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C3_4 model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=m}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C4_1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=h}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C4_2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=h}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4_3 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=h}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C4_4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=h}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CC model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=p}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=n}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CATT model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l23 lab=n}
C {lab_pin.sym} 1200 30 0 0 {name=l24 lab=vss}
T {C_VR: 3 x 60 um units, 16.2 pF on VR, so the charge that SR returns from P each cycle moves VR by a sixth of the step of P} 1400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CVR_1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l25 lab=vr}
C {lab_pin.sym} 1400 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CVR_2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l27 lab=vr}
C {lab_pin.sym} 1500 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CVR_3 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l29 lab=vr}
C {lab_pin.sym} 1600 30 0 0 {name=l30 lab=vss}
