v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vs}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=ibias}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=inm}
C {opin.sym} -300 -200 0 0 {name=p6 lab=out}
T {Bias} 0 160 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l1 sig_type=std_logic lab=vs}
C {lab_pin.sym} 20 290 0 1 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 260 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 260 0 1 {name=l4 sig_type=std_logic lab=vs}
T {2.5 uA into the NMOS bias diode} -20 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MB2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 290 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 260 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 440 260 0 1 {name=l8 sig_type=std_logic lab=vss}
T {NMOS bias diode at 2.5 uA} 400 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MB3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l9 sig_type=std_logic lab=vs}
C {lab_pin.sym} 860 290 0 1 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 260 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 260 0 1 {name=l12 sig_type=std_logic lab=vs}
T {2.5 uA for the NMOS cascode bias} 820 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=MB4 l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l13 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1280 290 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 260 0 0 {name=l15 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1280 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {long diode puts vcn near 1.1 V for wide-swing cascodes} 1240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=MB5 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l17 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1700 290 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 260 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1700 260 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2.5 uA for the PMOS cascode bias} 1660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MB6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l21 sig_type=std_logic lab=vs}
C {lab_pin.sym} 2120 290 0 1 {name=l22 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2080 260 0 0 {name=l23 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2120 260 0 1 {name=l24 sig_type=std_logic lab=vs}
T {long diode leaves 0.4 V across MP3, MP4} 2080 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 460 0 0 {name=MB7 l=2u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 20 490 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 460 0 0 {name=l27 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 460 0 1 {name=l28 sig_type=std_logic lab=vss}
T {3 uA through the PMOS class-AB stack} -20 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 460 0 0 {name=MB8 l=0.5u w=4.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l29 sig_type=std_logic lab=vs}
C {lab_pin.sym} 440 490 0 1 {name=l30 sig_type=std_logic lab=stackp}
C {lab_pin.sym} 400 460 0 0 {name=l31 sig_type=std_logic lab=stackp}
C {lab_pin.sym} 440 460 0 1 {name=l32 sig_type=std_logic lab=vs}
T {MPO divided by 28 sets Iq near 85 uA} 400 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 460 0 0 {name=MB9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l33 sig_type=std_logic lab=stackp}
C {lab_pin.sym} 860 490 0 1 {name=l34 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 820 460 0 0 {name=l35 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 860 460 0 1 {name=l36 sig_type=std_logic lab=vs}
T {copy of MABP} 820 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 460 0 0 {name=MB10 l=2u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l37 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1280 490 0 1 {name=l38 sig_type=std_logic lab=vabn}
C {lab_pin.sym} 1240 460 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 460 0 1 {name=l40 sig_type=std_logic lab=vs}
T {3 uA through the NMOS class-AB stack} 1240 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 460 0 0 {name=MB11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 1 {name=l41 sig_type=std_logic lab=vabn}
C {lab_pin.sym} 1700 490 0 1 {name=l42 sig_type=std_logic lab=stackn}
C {lab_pin.sym} 1660 460 0 0 {name=l43 sig_type=std_logic lab=vabn}
C {lab_pin.sym} 1700 460 0 1 {name=l44 sig_type=std_logic lab=vss}
T {copy of MABN} 1660 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 460 0 0 {name=MB12 l=0.5u w=1.43u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l45 sig_type=std_logic lab=stackn}
C {lab_pin.sym} 2120 490 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 460 0 0 {name=l47 sig_type=std_logic lab=stackn}
C {lab_pin.sym} 2120 460 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MNO divided by 28} 2080 520 0 0 0.2 0.2 {}
T {Input pairs} 0 820 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 920 0 0 {name=MTP l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l49 sig_type=std_logic lab=vs}
C {lab_pin.sym} 20 950 0 1 {name=l50 sig_type=std_logic lab=tailp}
C {lab_pin.sym} -20 920 0 0 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 920 0 1 {name=l52 sig_type=std_logic lab=vs}
T {10 uA PMOS tail} -20 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 920 0 0 {name=MP1 l=2.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 890 0 1 {name=l53 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 440 950 0 1 {name=l54 sig_type=std_logic lab=c1}
C {lab_pin.sym} 400 920 0 0 {name=l55 sig_type=std_logic lab=inm}
C {lab_pin.sym} 440 920 0 1 {name=l56 sig_type=std_logic lab=vs}
T {strong inversion keeps slew over bandwidth high} 400 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 920 0 0 {name=MP2 l=2.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 890 0 1 {name=l57 sig_type=std_logic lab=tailp}
C {lab_pin.sym} 860 950 0 1 {name=l58 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 920 0 0 {name=l59 sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 920 0 1 {name=l60 sig_type=std_logic lab=vs}
T {matches MP1} 820 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 920 0 0 {name=MTN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 890 0 1 {name=l61 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 1280 950 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 920 0 0 {name=l63 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 920 0 1 {name=l64 sig_type=std_logic lab=vss}
T {10 uA NMOS tail} 1240 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 920 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 890 0 1 {name=l65 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1700 950 0 1 {name=l66 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 1660 920 0 0 {name=l67 sig_type=std_logic lab=inm}
C {lab_pin.sym} 1700 920 0 1 {name=l68 sig_type=std_logic lab=vss}
T {strong inversion keeps slew over bandwidth high} 1660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 920 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 890 0 1 {name=l69 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2120 950 0 1 {name=l70 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 2080 920 0 0 {name=l71 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2120 920 0 1 {name=l72 sig_type=std_logic lab=vss}
T {matches MN1} 2080 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l73 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 1150 0 1 {name=l74 sig_type=std_logic lab=tailn}
C {lab_pin.sym} -20 1120 0 0 {name=l75 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 1120 0 1 {name=l76 sig_type=std_logic lab=vss}
T {takes the NMOS tail at low CM so the branch current holds} -20 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1120 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1090 0 1 {name=l77 sig_type=std_logic lab=a2}
C {lab_pin.sym} 440 1150 0 1 {name=l78 sig_type=std_logic lab=tailn}
C {lab_pin.sym} 400 1120 0 0 {name=l79 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 440 1120 0 1 {name=l80 sig_type=std_logic lab=vss}
T {matches MS1} 400 1180 0 0 0.2 0.2 {}
T {Summing stage} 0 1280 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1380 0 0 {name=MP3 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l81 sig_type=std_logic lab=vs}
C {lab_pin.sym} 20 1410 0 1 {name=l82 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 1380 0 0 {name=l83 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1380 0 1 {name=l84 sig_type=std_logic lab=vs}
T {12.5 uA, above half the NMOS tail} -20 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1380 0 0 {name=MP4 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1350 0 1 {name=l85 sig_type=std_logic lab=vs}
C {lab_pin.sym} 440 1410 0 1 {name=l86 sig_type=std_logic lab=a2}
C {lab_pin.sym} 400 1380 0 0 {name=l87 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 1380 0 1 {name=l88 sig_type=std_logic lab=vs}
T {matches MP3} 400 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1380 0 0 {name=MP5 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1350 0 1 {name=l89 sig_type=std_logic lab=a1}
C {lab_pin.sym} 860 1410 0 1 {name=l90 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 1380 0 0 {name=l91 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 860 1380 0 1 {name=l92 sig_type=std_logic lab=vs}
T {PMOS cascode} 820 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1380 0 0 {name=MP6 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1350 0 1 {name=l93 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1280 1410 0 1 {name=l94 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1240 1380 0 0 {name=l95 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 1380 0 1 {name=l96 sig_type=std_logic lab=vs}
T {PMOS cascode} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1380 0 0 {name=MFP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1350 0 1 {name=l97 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1700 1410 0 1 {name=l98 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1660 1380 0 0 {name=l99 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 1700 1380 0 1 {name=l100 sig_type=std_logic lab=vs}
T {floating source, copy of MABP} 1660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1380 0 0 {name=MFN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1350 0 1 {name=l101 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2120 1410 0 1 {name=l102 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2080 1380 0 0 {name=l103 sig_type=std_logic lab=vabn}
C {lab_pin.sym} 2120 1380 0 1 {name=l104 sig_type=std_logic lab=vss}
T {floating source, copy of MABN} 2080 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1580 0 0 {name=MABP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l105 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 1610 0 1 {name=l106 sig_type=std_logic lab=d2}
C {lab_pin.sym} -20 1580 0 0 {name=l107 sig_type=std_logic lab=vabp}
C {lab_pin.sym} 20 1580 0 1 {name=l108 sig_type=std_logic lab=vs}
T {class-AB control} -20 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1580 0 0 {name=MABN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1550 0 1 {name=l109 sig_type=std_logic lab=b2}
C {lab_pin.sym} 440 1610 0 1 {name=l110 sig_type=std_logic lab=d2}
C {lab_pin.sym} 400 1580 0 0 {name=l111 sig_type=std_logic lab=vabn}
C {lab_pin.sym} 440 1580 0 1 {name=l112 sig_type=std_logic lab=vss}
T {class-AB control} 400 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1580 0 0 {name=MN5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1550 0 1 {name=l113 sig_type=std_logic lab=d1}
C {lab_pin.sym} 860 1610 0 1 {name=l114 sig_type=std_logic lab=c1}
C {lab_pin.sym} 820 1580 0 0 {name=l115 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 860 1580 0 1 {name=l116 sig_type=std_logic lab=vss}
T {NMOS cascode} 820 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1580 0 0 {name=MN6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1550 0 1 {name=l117 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1280 1610 0 1 {name=l118 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1240 1580 0 0 {name=l119 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1280 1580 0 1 {name=l120 sig_type=std_logic lab=vss}
T {NMOS cascode} 1240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1580 0 0 {name=MN3 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1550 0 1 {name=l121 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1700 1610 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1580 0 0 {name=l123 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1700 1580 0 1 {name=l124 sig_type=std_logic lab=vss}
T {wide so it stays saturated at 0.25 V} 1660 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1580 0 0 {name=MN4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1550 0 1 {name=l125 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2120 1610 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1580 0 0 {name=l127 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 1580 0 1 {name=l128 sig_type=std_logic lab=vss}
T {matches MN3} 2080 1640 0 0 0.2 0.2 {}
T {Output stage} 0 1940 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2040 0 0 {name=MPO l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l129 sig_type=std_logic lab=vs}
C {lab_pin.sym} 20 2070 0 1 {name=l130 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 2040 0 0 {name=l131 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 2040 0 1 {name=l132 sig_type=std_logic lab=vs}
T {gm for the second pole at 40 pF} -20 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2040 0 0 {name=MNO l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2010 0 1 {name=l133 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 2070 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2040 0 0 {name=l135 sig_type=std_logic lab=d2}
C {lab_pin.sym} 440 2040 0 1 {name=l136 sig_type=std_logic lab=vss}
T {gm for the second pole at 40 pF} 400 2100 0 0 0.2 0.2 {}
T {Miller compensation} 0 2200 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 2300 0 0 {name=C1 model=cap_cmim w=21.0e-6 l=21.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2270 0 1 {name=l137 sig_type=std_logic lab=b2}
C {lab_pin.sym} 0 2330 0 1 {name=l138 sig_type=std_logic lab=compp}
T {0.67 pF, 60 deg at 40 pF with best-case MIM} -20 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 2300 0 0 {name=R1 w=0.5e-6 l=7.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2270 0 1 {name=l139 sig_type=std_logic lab=compp}
C {lab_pin.sym} 200 2330 0 1 {name=l140 sig_type=std_logic lab=out}
T {22 kOhm puts the zero in the left half plane} 180 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2300 0 0 {name=C2 model=cap_cmim w=21.0e-6 l=21.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l141 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 2330 0 1 {name=l142 sig_type=std_logic lab=compn}
T {0.67 pF, 60 deg at 40 pF with best-case MIM} 400 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 2300 0 0 {name=R2 w=0.5e-6 l=7.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2270 0 1 {name=l143 sig_type=std_logic lab=compn}
C {lab_pin.sym} 620 2330 0 1 {name=l144 sig_type=std_logic lab=out}
T {22 kOhm puts the zero in the left half plane} 600 2390 0 0 0.2 0.2 {}
