* HV four-input NAND

.subckt sw_nand4 a b c d y vs vss
XMPA y a vs vs sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMPB y b vs vs sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMPC y c vs vs sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMPD y d vs vs sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* 2u for four NMOS in series
XMNA y a stack1 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMNB stack1 b stack2 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMNC stack2 c stack3 vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMND stack3 d vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends sw_nand4
