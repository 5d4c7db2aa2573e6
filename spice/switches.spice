* Switch network

.subckt switches vs vss vdd_logic ibias a b vout vr pad_a pad_b n p m o h

* level shifters, both come up in sub-phase a without vdd_logic
xshift_a a vdd_logic vs vss ibias a_hv level_shifter
xshift_b b vdd_logic vs vss ibias b_hv level_shifter_low

* clock-loss timer, forces sub-phase a once s has lasted about 5 us
xtimer a_hv force forceb vs vss clock_timer

* sub-phase decode with the timer's override
xdecode_aeb a_hv force aeb vs vss sw_nor2
xdecode_ae aeb ae vs vss sw_inv
xdecode_beb b_hv forceb beb vs vss sw_nand2
xdecode_be beb be vs vss sw_inv

* state of every switch, read at its own gate net
xsense_z z off_z not_off_z on_z vs vss sw_sense
xsense_zc zc off_zc not_off_zc on_zc vs vss sw_sense
xsense_zr zr off_zr not_off_zr on_zr vs vss sw_sense
xsense_za za off_za not_off_za on_za vs vss sw_sense
xsense_zp zp off_zp not_off_zp on_zp vs vss sw_sense
xsense_s s off_s not_off_s on_s vs vss sw_sense
xsense_si si off_si not_off_si on_si vs vss sw_sense

* interlocks
* In each NMOS stack the input that falls first in the cycle sits next to vss,
* so a stack node left floating is near its gate's output, not near vss, and
* the channel charge of the devices that open later cannot pull it below vss.
* z: on after s is off, off after zc is off
xgate_z off_s ae not_off_zc z_drive vs vss sw_aoi21
* zc: on after z, off after zr
xgate_zc on_z ae not_off_zr zc_drive vs vss sw_aoi21
* zr: on after z, off first
xgate_zr on_z ae zr_drive vs vss sw_nand2
* za: on after zc and with zp off, off first
xgate_za on_zc ae off_zp beb za_drive vs vss sw_nand4
* zp: on after za and si are off
xgate_zp off_za off_si be zp_drive vs vss sw_nand3
* s: on after z is off, off after si is off
xgate_s off_z aeb not_off_si s_drive vs vss sw_aoi21
* si: on after zp is off
xgate_si off_zp beb aeb si_drive vs vss sw_nand3

* gate drivers
xdrive_z z_drive z zb vs vss pad_driver
xdrive_zc zc_drive zc zcb vs vss sw_driver
xdrive_zr zr_drive zr zrb vs vss sw_driver
xdrive_za za_drive za zab vs vss sw_driver
xdrive_zp zp_drive zp zpb vs vss sw_driver
xdrive_s s_drive s sb vs vss pad_driver
xdrive_si si_drive si sib vs vss sw_driver

* switches, one drawn leaf cell
xswitches pad_a pad_b vout n p vr o m h z zb s sb zc zcb zr zrb za zab zp zpb si sib vs vss sw_array

.ends switches
