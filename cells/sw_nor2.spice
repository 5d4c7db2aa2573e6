* HV two-input NOR

.subckt sw_nor2 a b y vs vss
XMPA mid a vs vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMPB y b mid vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMNA y a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMNB y b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends sw_nor2
