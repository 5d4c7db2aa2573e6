* HV inverter

.subckt sw_inv a y vs vss
* threshold near vs/2
XMP y a vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XMN y a vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends sw_inv
