* Clock-loss timer

.subckt clock_timer a force forceb vs vss
* ramp of about 2 Mohm onto 4 pF, at the inverter threshold after about 5 us
XR vs ramp vss rhigh w=0.5e-6 l=56e-6 b=11 m=1
XC ramp vss cap_cmim w=52e-6 l=52e-6 m=1

* restart in every z
* Sub-phase a and p drain the ramp in a few ns, so in normal operation it peaks
* near 0.13 vs and never reaches a threshold.
XMRESET ramp a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* threshold, latched by a pull-up on the ramp
* The ramp crosses the threshold in microseconds, and ngspice stopped there at
* ff_cold, so the pull-up snaps it to vs within a few ns once force starts to
* rise. The reset device overpowers it when A returns.
XMLATCH ramp forceb vs vs sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMDETP forceb ramp vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XMDETN forceb ramp vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMOUTP force forceb vs vs sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
XMOUTN force forceb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends clock_timer
