* HV AND-OR-invert, y = !(a b + c)

.subckt sw_aoi21 a b c y vs vss
* pull-up, the a and b pair next to vs
* In every interlock c rises after a and b, so the mid node is left floating
* near vss, where the channel charge of the c device cannot lift it above vs.
XMPA mid a vs vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMPB mid b vs vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMPC y c mid vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1

* pull-down, b falls first in every interlock
XMNA y a stack vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNB stack b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMNC y c vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends sw_aoi21
