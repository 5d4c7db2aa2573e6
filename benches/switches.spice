Switch network phase order, pad settling and supply current

.include spice/switches.spice

* supplies, the bias diode has its own source so i_vs is the network alone
vvs vs 0 {vdd}
vvl vdd_logic 0 {vdd_logic}
vvss vss 0 0
vvsb vsb 0 {vdd}
xbias ibias ibias vsb vsb sg13_hv_pmos w=4u l=2u ng=1
ibias ibias 0 10u
rbias ibias 0 10meg
* gate load of the OTA mirrors on the bias net
cbias ibias vsb 0.5p
.nodeset v(ibias)={vdd-1.2}

* phases through 200 Ohm with 1 ns edges and 0.5 ns non-overlap, starting in z
vzl zsrc 0 pulse({vdd_logic} 0 499n 1n 1n 499n 1u)
rzl zsrc zl 200
vsl ssrc 0 pulse(0 {vdd_logic} 499.5n 1n 1n 498n 1u)
rsl ssrc sl 200

xsw vs vss vdd_logic ibias zl sl vout vr pad_a pad_b n p m o h switches

* sensor and strays
ca pad_a n 2p
cb pad_b n 2p
csa pad_a vss 1.5p
csb pad_b vss 1.5p
cn n vss 5p
catt n vss 3p
ccc n p 4p
cp p vss 0.2p
co o vss 30f
cm m vss 10p
rm m vss 1g
ch h vss 33p
rh h vss 1g

* vout from the buffer, vr from the divider
vmid vmid 0 {vdd/2}
rout vmid vout 100
cout vout vss 20p
rvr vmid vr 150k
cvr vr vss 3p

* reltol 5e-4: at 1e-3 ff_cold stops with timestep too small, at 1e-4 the ss_cold operating point fails
.option method=gear reltol=5e-4 abstol=1e-10
.control
set num_threads=1
save v(vs) v(vdd_logic) v(zl) v(sl) v(pad_a) v(pad_b) v(vout) i(vvs) v(xsw.z) v(xsw.zb) v(xsw.zc) v(xsw.zcb) v(xsw.za) v(xsw.zab) v(xsw.zp) v(xsw.zpb) v(xsw.s) v(xsw.sb) v(xsw.si) v(xsw.sib) v(xsw.zls) v(xsw.sls) v(xsw.zx) v(xsw.zcx) v(xsw.zax) v(xsw.zpx) v(xsw.sx) v(xsw.holdx) v(xsw.hold_ramp) v(xsw.hold) v(xsw.holdb) v(xsw.six) v(xsw.si_ramp) v(xsw.z_ready) v(xsw.zc_ready) v(xsw.za_ready) v(xsw.zp_ready) v(xsw.s_ready) v(n) v(p) v(m) v(o) v(h) v(vr) v(xsw.xshift_z.q) v(xsw.xshift_z.qb) v(xsw.xshift_s.q) v(xsw.xshift_s.qb) v(xsw.xshift_z.inb) v(xsw.xshift_s.inb)
tran 2n 3.04u
rusage totcputime

* thresholds
meas tran vsupply find v(vs) at=10n
meas tran vlogic find v(vdd_logic) at=10n
let lo = 0.1*vsupply
let hi = 0.9*vsupply
let half = 0.5*vlogic

* end of z, last period
meas tran t_zl_fall when v(zl)=half fall=1 from=2490n
meas tran t_sl_rise when v(sl)=half rise=1 from=2490n
meas tran za_f10 when v(xsw.za)=lo fall=1 from=2490n
meas tran zc_f90 when v(xsw.zc)=hi fall=1 from=2490n
meas tran zc_f10 when v(xsw.zc)=lo fall=1 from=2490n
meas tran z_f90 when v(xsw.z)=hi fall=1 from=2490n
meas tran z_f10 when v(xsw.z)=lo fall=1 from=2490n
meas tran zp_r10 when v(xsw.zp)=lo rise=1 from=2490n
meas tran zp_r90 when v(xsw.zp)=hi rise=1 from=2490n
meas tran s_r10 when v(xsw.s)=lo rise=1 from=2490n
meas tran zp_f10 when v(xsw.zp)=lo fall=1 from=2490n
meas tran si_r10 when v(xsw.si)=lo rise=1 from=2490n
let gap_za_zc_ns = (zc_f90 - za_f10)*1e9
let gap_zc_z_ns = (z_f90 - zc_f10)*1e9
let gap_z_zp_ns = (zp_r10 - z_f10)*1e9
let gap_z_s_ns = (s_r10 - z_f10)*1e9
let gap_zp_s_ns = (s_r10 - zp_r90)*1e9
let gap_zp_si_ns = (si_r10 - zp_f10)*1e9

* pads settled to 1e-4 of their step
let tol = 1e-4*vsupply/2
let err_a = v(vs) - v(pad_a)
meas tran ta_set when err_a=tol fall=1 from=2490n
meas tran tb_set when v(pad_b)=tol fall=1 from=2490n
let pad_settle_ns = (ta_set - t_sl_rise)*1e9
if tb_set gt ta_set
  let pad_settle_ns = (tb_set - t_sl_rise)*1e9
end
let pad_a_settle_ns = (ta_set - s_r10)*1e9
let pad_b_settle_ns = (tb_set - s_r10)*1e9
let t_si_rise_ns = (si_r10 - t_sl_rise)*1e9
let t_s_on_ns = (s_r10 - t_sl_rise)*1e9
let t_zp_off_ns = (zp_f10 - t_sl_rise)*1e9
let gap_settle_si_ns = t_si_rise_ns - pad_settle_ns
let t_zoff_ns = (z_f10 - t_zl_fall)*1e9

* start of z, at the end of the last period
meas tran t_zl_rise when v(zl)=half rise=1 from=2990n
meas tran si_f10 when v(xsw.si)=lo fall=1 from=2990n
meas tran s_f90 when v(xsw.s)=hi fall=1 from=2990n
meas tran s_f10 when v(xsw.s)=lo fall=1 from=2990n
meas tran z_r10 when v(xsw.z)=lo rise=1 from=2990n
meas tran z_r90 when v(xsw.z)=hi rise=1 from=2990n
meas tran zc_r10 when v(xsw.zc)=lo rise=1 from=2990n
meas tran zc_r90 when v(xsw.zc)=hi rise=1 from=2990n
meas tran za_r10 when v(xsw.za)=lo rise=1 from=2990n
meas tran za_r90 when v(xsw.za)=hi rise=1 from=2990n
let gap_si_s_ns = (s_f90 - si_f10)*1e9
let gap_s_z_ns = (z_r10 - s_f10)*1e9
let gap_z_zc_ns = (zc_r10 - z_r90)*1e9
let gap_zc_za_ns = (za_r10 - zc_r90)*1e9
let t_zon_ns = (z_r90 - t_zl_rise)*1e9
let t_zaon_ns = (za_r90 - t_zl_rise)*1e9

* smallest gap
let gaps = vector(11)
let gaps[0] = gap_za_zc_ns
let gaps[1] = gap_zc_z_ns
let gaps[2] = gap_z_zp_ns
let gaps[3] = gap_z_s_ns
let gaps[4] = gap_zp_s_ns
let gaps[5] = gap_zp_si_ns
let gaps[6] = gap_si_s_ns
let gaps[7] = gap_s_z_ns
let gaps[8] = gap_z_zc_ns
let gaps[9] = gap_zc_za_ns
let gaps[10] = gap_settle_si_ns - 9
let min_gap_ns = vecmin(gaps)

* node range over the last period
let nmax = -10
let nmin = 10
foreach node xsw.z xsw.zb xsw.zc xsw.zcb xsw.za xsw.zab xsw.zp xsw.zpb xsw.s xsw.sb xsw.si xsw.sib xsw.zls xsw.sls xsw.zx xsw.zcx xsw.zax xsw.zpx xsw.sx xsw.holdx xsw.hold_ramp xsw.hold xsw.holdb xsw.six xsw.si_ramp xsw.z_ready xsw.zc_ready xsw.za_ready xsw.zp_ready xsw.s_ready pad_a pad_b n p m o h xsw.xshift_z.q xsw.xshift_z.qb xsw.xshift_s.q xsw.xshift_s.qb
  meas tran vhigh max v($node) from=2u to=3u
  meas tran vlow min v($node) from=2u to=3u
  if vhigh gt nmax
    let nmax = vhigh
  end
  if vlow lt nmin
    let nmin = vlow
  end
end
let node_max_v = nmax
let node_min_v = nmin
let vmax_device = nmax - nmin

* supply current over one period
meas tran ivs avg i(vvs) from=2u to=3u
let i_vs_ua = -ivs*1e6

echo "gap_za_zc_ns = $&gap_za_zc_ns"
echo "gap_zc_z_ns = $&gap_zc_z_ns"
echo "gap_z_zp_ns = $&gap_z_zp_ns"
echo "gap_z_s_ns = $&gap_z_s_ns"
echo "gap_zp_s_ns = $&gap_zp_s_ns"
echo "gap_zp_si_ns = $&gap_zp_si_ns"
echo "gap_si_s_ns = $&gap_si_s_ns"
echo "gap_s_z_ns = $&gap_s_z_ns"
echo "gap_z_zc_ns = $&gap_z_zc_ns"
echo "gap_zc_za_ns = $&gap_zc_za_ns"
echo "gap_settle_si_ns = $&gap_settle_si_ns"
echo "min_gap_ns = $&min_gap_ns"
echo "t_zon_ns = $&t_zon_ns"
echo "t_zaon_ns = $&t_zaon_ns"
echo "t_zoff_ns = $&t_zoff_ns"
echo "t_s_on_ns = $&t_s_on_ns"
echo "t_zp_off_ns = $&t_zp_off_ns"
echo "t_si_rise_ns = $&t_si_rise_ns"
echo "pad_settle_ns = $&pad_settle_ns"
echo "pad_a_settle_ns = $&pad_a_settle_ns"
echo "pad_b_settle_ns = $&pad_b_settle_ns"
echo "node_max_v = $&node_max_v"
echo "node_min_v = $&node_min_v"
echo "vmax_device = $&vmax_device"
echo "i_vs_ua = $&i_vs_ua"
.endc
.end
