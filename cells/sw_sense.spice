* Switch state sense

.subckt sw_sense en off not_off on vs vss
* off rises once en is below about 1.2 V, so the switch has really opened
XMOFFP off en vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XMOFFN off en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMNOTP not_off off vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XMNOTN not_off off vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* on rises once en is above about 2 V
XMONBP onb en vs vs sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XMONBN onb en vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMONP on onb vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XMONN on onb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends sw_sense
