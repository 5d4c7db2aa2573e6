* HV AND-OR-invert, y = !(a b + c)

.subckt sw_aoi21 a b c y vs vss
* pull-up, c next to vs
XMPC mid c vs vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMPA y a mid vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMPB y b mid vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1

* pull-down
XMNA y a stack vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNB stack b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNC y c vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends sw_aoi21
