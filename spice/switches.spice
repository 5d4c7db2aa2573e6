* Switch network

.subckt switches vs vss vdd_logic ibias zl sl vout vr pad_a pad_b n p m o h

* filter the bias so the mirror kicks stay off ibias
xbias ibias bias vs vss delay_bias

* level shifters, both come up in reset without vdd_logic
xshift_z zl vdd_logic vs vss bias zls level_shifter
xshift_s sl vdd_logic vs vss bias sls level_shifter_low

* z pads: on after s is off, off after zc is off
xready_z s z_ready bias vs vss delay_short
xgate_z z_ready zls zc zx bias vs vss delay_gate
xdrive_z zx z zb vs vss pad_driver

* zc: on after z, off after za
xready_zc zb zc_ready bias vs vss delay_short
xgate_zc zc_ready zls za zcx bias vs vss delay_gate
xdrive_zc zcx zc zcb vs vss sw_driver

* za: on after zc, off at once with zls
xready_za zcb za_ready bias vs vss delay_short
xgate_za zls za_ready zax vs vss sw_nand2
xdrive_za zax za zab vs vss sw_driver

* zp: on after z is off, off when the hold time has run out
xready_zp z zp_ready bias vs vss delay_short
xgate_zp zp_ready holdb sls zpx vs vss sw_nand3
xdrive_zp zpx zp zpb vs vss sw_driver

* s pads: on after z is off and after zp, off after si
xready_s z s_ready bias vs vss delay_mid
xgate_s s_ready sls si sx bias vs vss delay_gate
xdrive_s sx s sb vs vss pad_driver

* hold time over the pad edges, cleared at once by sls
xgate_hold s sls holdx vs vss sw_nand2
xdelay_hold holdx hold_ramp bias vs vss delay_hold
xdrive_hold hold_ramp holdb hold vs vss sw_driver

* si: on after zp is off and the pads have settled
xgate_si hold zpb six vs vss sw_nand2
xdelay_si six si_ramp bias vs vss delay_settle
xdrive_si si_ramp sib si vs vss sw_driver

* switches
xsao pad_a vout z zb vs vss tg_pad_out
xsbo pad_b vout z zb vs vss tg_pad_out
xsav pad_a vs s sb vs vss tg_pad_vs
xsbg pad_b vss s sb vs vss tg_pad_vss
xsc n vout zc zcb vs vss tg_sense
xsr p vr za zab vs vss tg_ref
xsz o m za zab vs vss tg_zero
xsp o vout zp zpb vs vss tg_out
xsh o h si sib vs vss tg_out

.ends switches
