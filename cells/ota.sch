v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vs}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inm}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out}
C {opin.sym} -400 -160 0 0 {name=p7 lab=vr}
T {Folded-cascode OTA with its bias and VR} -400 -520 0 0 0.3 0.3 {}
T {Bias from ibias} 0 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=MREF l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -450 0 1 {name=l2 lab=vs}
C {lab_pin.sym} -20 -420 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=vs}
T {ibias diode, size shared with the other blocks} 60 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MFEEDN l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=bias_n}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=vs}
C {lab_pin.sym} -20 -260 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vs}
T {5 uA into bias_n} 60 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MBIASN l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=bias_n}
C {lab_pin.sym} 20 -70 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=bias_n}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {bias_n diode, 0.5 uA/um like the tail} 60 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MFEEDP l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=bias_p}
C {lab_pin.sym} 20 90 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 60 0 0 {name=l15 lab=bias_n}
C {lab_pin.sym} 20 60 0 1 {name=l16 lab=vss}
T {2.5 uA into bias_p} 60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MBIASP l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=bias_p}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=vs}
C {lab_pin.sym} -20 220 0 0 {name=l19 lab=bias_p}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vs}
T {bias_p diode, about the density of MSRCP} 60 210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=MFEEDPC l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=cascode_p}
C {lab_pin.sym} 20 410 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 380 0 0 {name=l23 lab=bias_n}
C {lab_pin.sym} 20 380 0 1 {name=l24 lab=vss}
T {2.5 uA into cascode_p} 60 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=MBIASPC l=2u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=cascode_p}
C {lab_pin.sym} 20 510 0 1 {name=l26 lab=vs}
C {lab_pin.sym} -20 540 0 0 {name=l27 lab=cascode_p}
C {lab_pin.sym} 20 540 0 1 {name=l28 lab=vs}
T {leaves MSRCP and MSRCM at least 55 mV above their Vdsat} 60 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MFEEDNC l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l29 lab=cascode_n}
C {lab_pin.sym} 20 670 0 1 {name=l30 lab=vs}
C {lab_pin.sym} -20 700 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 20 700 0 1 {name=l32 lab=vs}
T {2.5 uA into cascode_n} 60 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 860 0 0 {name=MBIASNC l=4u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l33 lab=cascode_n}
C {lab_pin.sym} 20 890 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 860 0 0 {name=l35 lab=cascode_n}
C {lab_pin.sym} 20 860 0 1 {name=l36 lab=vss}
T {leaves 0.24 to 0.32 V across MSINKP and MSINKM} 60 850 0 0 0.15 0.15 {}
T {Input pair} 500 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MINP l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l37 lab=fold_p}
C {lab_pin.sym} 520 -70 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 480 -100 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 520 -100 0 1 {name=l40 lab=vss}
T {gm 66 to 100 uS over the corners} 560 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 60 0 0 {name=MINM l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l41 lab=fold_m}
C {lab_pin.sym} 520 90 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 480 60 0 0 {name=l43 lab=inm}
C {lab_pin.sym} 520 60 0 1 {name=l44 lab=vss}
T {matched to MINP} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 220 0 0 {name=MTAIL l=2u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 520 250 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 480 220 0 0 {name=l47 lab=bias_n}
C {lab_pin.sym} 520 220 0 1 {name=l48 lab=vss}
T {12 uA, wide so it stays saturated at inp = VR - 0.4 V} 560 210 0 0 0.15 0.15 {}
T {Folded cascode} 1000 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -420 0 0 {name=MSRCP l=2u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 1 {name=l49 lab=fold_p}
C {lab_pin.sym} 1020 -450 0 1 {name=l50 lab=vs}
C {lab_pin.sym} 980 -420 0 0 {name=l51 lab=bias_p}
C {lab_pin.sym} 1020 -420 0 1 {name=l52 lab=vs}
T {8.9 uA, wide for a low Vdsat} 1060 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -420 0 0 {name=MSRCM l=2u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -390 0 1 {name=l53 lab=fold_m}
C {lab_pin.sym} 1420 -450 0 1 {name=l54 lab=vs}
C {lab_pin.sym} 1380 -420 0 0 {name=l55 lab=bias_p}
C {lab_pin.sym} 1420 -420 0 1 {name=l56 lab=vs}
T {matched to MSRCP} 1460 -430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -260 0 0 {name=MCASPP l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l57 lab=mirror}
C {lab_pin.sym} 1020 -290 0 1 {name=l58 lab=fold_p}
C {lab_pin.sym} 980 -260 0 0 {name=l59 lab=cascode_p}
C {lab_pin.sym} 1020 -260 0 1 {name=l60 lab=vs}
T {2.6 uA, wide for headroom at the top of the range} 1060 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -260 0 0 {name=MCASPM l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l61 lab=out}
C {lab_pin.sym} 1420 -290 0 1 {name=l62 lab=fold_m}
C {lab_pin.sym} 1380 -260 0 0 {name=l63 lab=cascode_p}
C {lab_pin.sym} 1420 -260 0 1 {name=l64 lab=vs}
T {matched to MCASPP} 1460 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MCASNP l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l65 lab=mirror}
C {lab_pin.sym} 1020 -70 0 1 {name=l66 lab=sink_p}
C {lab_pin.sym} 980 -100 0 0 {name=l67 lab=cascode_n}
C {lab_pin.sym} 1020 -100 0 1 {name=l68 lab=vss}
T {L = 2u for gain near the top of the range} 1060 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MCASNM l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l69 lab=out}
C {lab_pin.sym} 1420 -70 0 1 {name=l70 lab=sink_m}
C {lab_pin.sym} 1380 -100 0 0 {name=l71 lab=cascode_n}
C {lab_pin.sym} 1420 -100 0 1 {name=l72 lab=vss}
T {matched to MCASNP} 1460 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 60 0 0 {name=MSINKP l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l73 lab=sink_p}
C {lab_pin.sym} 1020 90 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 980 60 0 0 {name=l75 lab=mirror}
C {lab_pin.sym} 1020 60 0 1 {name=l76 lab=vss}
T {long L for output resistance} 1060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 60 0 0 {name=MSINKM l=4u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l77 lab=sink_m}
C {lab_pin.sym} 1420 90 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1380 60 0 0 {name=l79 lab=mirror}
C {lab_pin.sym} 1420 60 0 1 {name=l80 lab=vss}
T {matched to MSINKP} 1460 50 0 0 0.15 0.15 {}
T {VR = vs/2} 1000 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 400 0 0 {name=RTOP w=1e-6 l=105e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l81 lab=vs}
C {lab_pin.sym} 1000 430 0 0 {name=l82 lab=vr}
T {300 kOhm, 5.5 uA at 3.3 V} 1040 390 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 560 0 0 {name=RBOTTOM w=1e-6 l=105e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1000 530 0 0 {name=l83 lab=vr}
C {lab_pin.sym} 1000 590 0 0 {name=l84 lab=vss}
T {matched to RTOP} 1040 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 480 0 0 {name=CVR model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 450 0 0 {name=l85 lab=vr}
C {lab_pin.sym} 1400 510 0 0 {name=l86 lab=vss}
T {about 3 pF decoupling} 1440 470 0 0 0.15 0.15 {}
