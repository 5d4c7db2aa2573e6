* Gate driver for a small switch

.subckt sw_driver in en enb vs vss
* first stage at L = 1u into 30 fF, about a nanosecond, which sets the break-before-make gap
XMONP on in vs vs sg13_hv_pmos w=1.2u l=1u ng=1 m=1
XMONN on in vss vss sg13_hv_nmos w=0.6u l=1u ng=1 m=1
XCDELAY on vss cap_cmim w=4.5e-6 l=4.5e-6 m=1
XMOFFP off on vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XMOFFN off on vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* enb one stage ahead of en, so the PMOS of the switch opens first
XMENBP enb on vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XMENBN enb on vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMENP en off vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XMENN en off vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends sw_driver
