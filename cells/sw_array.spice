* Switch array

.subckt sw_array pad_a pad_b vout n p vr o m h z zb s sb zc zcb zr zrb za zab zp zpb si sib vs vss

* SAO, pad A to vout in phase z
* main pair 8u, about 400 Ohm at mid rail
XSAO_N pad_a z vout vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XSAO_P vout zb pad_a vs sg13_hv_pmos w=8u l=0.4u ng=2 m=1
* half-size dummies take the injection
XSAO_DNA pad_a zb pad_a vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XSAO_DPA pad_a z pad_a vs sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XSAO_DNB vout zb vout vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XSAO_DPB vout z vout vs sg13_hv_pmos w=4u l=0.4u ng=1 m=1

* SBO, pad B to vout in phase z
* main pair 8u, about 400 Ohm at mid rail
XSBO_N pad_b z vout vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XSBO_P vout zb pad_b vs sg13_hv_pmos w=8u l=0.4u ng=2 m=1
* half-size dummies take the injection
XSBO_DNA pad_b zb pad_b vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XSBO_DPA pad_b z pad_b vs sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XSBO_DNB vout zb vout vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XSBO_DPB vout z vout vs sg13_hv_pmos w=4u l=0.4u ng=1 m=1

* SAV, pad A to vs in phase s
* PMOS 16u does the pull to vs, same tau as the NMOS of SBG
XSAV_N pad_a s vs vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XSAV_P vs sb pad_a vs sg13_hv_pmos w=16u l=0.4u ng=4 m=1
* half-size dummies take the injection
XSAV_DNA pad_a sb pad_a vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XSAV_DPA pad_a s pad_a vs sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XSAV_DNB vs sb vs vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XSAV_DPB vs s vs vs sg13_hv_pmos w=8u l=0.4u ng=2 m=1

* SBG, pad B to vss in phase s
* NMOS 5u matches the 16u PMOS of SAV
XSBG_N pad_b s vss vss sg13_hv_nmos w=5u l=0.45u ng=2 m=1
XSBG_P vss sb pad_b vs sg13_hv_pmos w=4u l=0.4u ng=1 m=1
* half-size dummies take the injection
XSBG_DNA pad_b sb pad_b vss sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
XSBG_DPA pad_b s pad_b vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XSBG_DNB vss sb vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1
XSBG_DPB vss s vss vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1

* SC, sense node to vout in phase zc
* 2u pair, N settles in far less than a phase
XSC_N n zc vout vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XSC_P vout zcb n vs sg13_hv_pmos w=2u l=0.4u ng=1 m=1
* half-size dummies take the injection
XSC_DNA n zcb n vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSC_DPA n zc n vs sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XSC_DNB vout zcb vout vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XSC_DPB vout zc vout vs sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* SR, OTA input to VR in phase zr
* 0.6u against about 4 pF on P, 0.4 of SZ for equal injection
XSR_N p zr vr vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSR_P vr zrb p vs sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
* half-size dummies take the injection
XSR_DNA p zrb p vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XSR_DPA p zr p vs sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XSR_DNB vr zrb vr vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XSR_DPB vr zr vr vs sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

* SZ, OTA output to C3 in phase za
* 1.5u against 10 pF on M, kept small for the load on O
XSZ_N o za m vss sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
XSZ_P m zab o vs sg13_hv_pmos w=1.5u l=0.4u ng=1 m=1
* half-size dummies take the injection
XSZ_DNA o zab o vss sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
XSZ_DPA o za o vs sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XSZ_DNB m zab m vss sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1
XSZ_DPB m za m vs sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1

* SP, OTA output to vout in phase zp
* 0.6u pair, a few kOhm is enough and O stays light
XSP_N o zp vout vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSP_P vout zpb o vs sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
* half-size dummies take the injection
XSP_DNA o zpb o vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XSP_DPA o zp o vs sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XSP_DNB vout zpb vout vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XSP_DPB vout zp vout vs sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

* SH, OTA output to the hold node in phase si
* 0.6u pair, a few kOhm is enough and O stays light
XSH_N o si h vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XSH_P h sib o vs sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
* half-size dummies take the injection
XSH_DNA o sib o vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XSH_DPA o si o vs sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XSH_DNB h sib h vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XSH_DPB h si h vs sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
.ends sw_array
