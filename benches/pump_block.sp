pump_block  pump and sampler block figures
* ==============================================================================
* pump_block.sp  pump balance, adaptive tail, transfer share, compliance
* ==============================================================================

.param vdd=3.3 vddl=1.2 vref=1.2 asmall=5m amid=50m alarge=0.3 ccomp=1.3p chold=20p
.param ramp=1e6 tcross=3.001u

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include spice/pump.spice
.include spice/sampler.spice

.option method=gear reltol=1e-4
* A 10 Tohm shunt on every node lets the operating point of the many cells
* converge at the slow corner. The leak figures below add back the shunt's
* own current at PUMP.
.option rshunt=1e13
.csparam vdd={vdd}
.csparam asmall={asmall}
.csparam amid={amid}
.csparam alarge={alarge}
.csparam ramp={ramp}
.csparam tcross={tcross}
.csparam ccomp={ccomp}
.csparam chold={chold}

* ------------------------------------------------------------------------------
* Bench cells
* ------------------------------------------------------------------------------
* Every cell has its own NBIAS diode, VREF source and TRIP driver, so cells do
* not disturb each other through shared high-impedance nets. TRIP rises at 3 us.
* Charges are taken from voltage steps on ideal bench capacitors, not from
* currents integrated across the trip-edge spikes.

.subckt tripdrv trip vdd vss params: tw=4u
vtp tp vss pulse(0 {vdd} 3u 1n 1n {tw} 1)
xi1p tpb tp vdd vdd sg13_hv_pmos w=2u l=0.4u
xi1n tpb tp vss vss sg13_hv_nmos w=1u l=0.45u
xi2p trip tpb vdd vdd sg13_hv_pmos w=2u l=0.4u
xi2n trip tpb vss vss sg13_hv_nmos w=1u l=0.45u
.ends

.subckt biasref vref nbias vdd vss
vr vr vss {vref}
rr vr vref 1k
ib vdd nbias 10n
xd nbias nbias vss vss sg13_hv_nmos w=2u l=10u
.ends

* sampler, pump and an ideal Ccomp; VIN settles at VREF+err before the trip
.subckt xfer pump vdd vdda vss params: err=0 tw=4u
xb vref nbias vdd vss biasref
xt trip vdd vss tripdrv tw={tw}
vin vs vss pwl(0 0.2 0.5u 0.2 2.5u {vref+err})
rin vs vin 1k
xs vin hold trip vdda vss sampler
xp vref hold pump nbias trip vss vdda vss pump
cc pump vss {ccomp}
.ends

* pump with HOLD and PUMP forced; HOLD sits at VREF until the trip
.subckt forced vdd vss params: dh=0 vp=2.5
xb vref nbias vdd vss biasref
xt trip vdd vss tripdrv tw=10u
vh hold vss pwl(0 {vref} 3.001u {vref} 3.002u {vref+dh})
vp pump vss {vp}
xp vref hold pump nbias trip vss vdd vss pump
.ends

* sampler alone into a large capacitor at VREF, VIN flat from 2.5 us
.subckt alone hold vdd vss params: err=0
xt trip vdd vss tripdrv tw=4u
vin vs vss pwl(0 0.2 0.5u 0.2 2.5u {vref+err})
rin vs vin 1k
xs vin hold trip vdd vss sampler
ch hold vss {chold}
.ends

* the same with VIN crossing VREF at the ramp slope when the TRIP source switches
.subckt aloneramp hold vdd vss
xt trip vdd vss tripdrv tw=4u
vin vs vss pwl(0 0.2 {tcross-1/ramp} 0.2 {tcross+0.2/ramp} {vref+0.2})
rin vs vin 1k
xs vin hold trip vdd vss sampler
ch hold vss {chold}
.ends

* ------------------------------------------------------------------------------
* Supplies and cells
* ------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vlogic vddl 0 {vddl}

* charge moved onto PUMP in one 4 us phase
xfsp pfsp vdd vdda 0 xfer err={asmall}
xfsn pfsn vdd vdd 0 xfer err={-asmall}
xfmp pfmp vdd vdd 0 xfer err={amid}
xfmn pfmn vdd vdd 0 xfer err={-amid}
xflp pflp vdd vdd 0 xfer err={alarge}
xfln pfln vdd vdd 0 xfer err={-alarge}
.ic v(pfsp)={vdd-0.8} v(pfsn)={vdd-0.8} v(pfmp)={vdd-0.8} v(pfmn)={vdd-0.8}
.ic v(pflp)={vdd-0.8} v(pfln)={vdd-0.8}

* out2 copy at the ends of the PUMP range, balance leak, large-error tail
xst vdd 0 forced dh=20m vp={vdd-0.35}
xsb vdd 0 forced dh=20m vp={vdd-1.2}
xot vdd 0 forced dh=-20m vp={vdd-0.35}
xob vdd 0 forced dh=-20m vp={vdd-1.2}
xzt vdd 0 forced dh=0 vp={vdd-0.35}
xzb vdd 0 forced dh=0 vp={vdd-1.2}
xbu vdd 0 forced dh={alarge} vp={vdd-0.8}
xbd vdd 0 forced dh={-alarge} vp={vdd-0.8}

* sampled charge and sampling instant
xap hap vdd 0 alone err={amid}
xan han vdd 0 alone err={-amid}
xaz haz vdd 0 alone err=0
xar har vdd 0 aloneramp
.ic v(hap)={vref} v(han)={vref} v(haz)={vref} v(har)={vref}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(pfsp) v(pfsn) v(pfmp) v(pfmn) v(pflp) v(pfln) i(vdda)
save i(v.xst.vh) i(v.xst.vp) i(v.xsb.vh) i(v.xsb.vp) i(v.xot.vh) i(v.xot.vp) i(v.xob.vh) i(v.xob.vp)
save i(v.xzt.vp) i(v.xzb.vp) i(v.xbu.vp) i(v.xbd.vp)
save v(hap) v(han) v(haz) v(har) v(xar.trip)
save v(xst.xp.out2s) v(xst.xp.out2p) v(xot.xp.out2s) v(xot.xp.out2p)
save @n.xzt.xp.xt1.nsg13_hv_nmos[ids] @n.xzt.xp.xta.nsg13_hv_nmos[ids] @n.xzt.xp.xtb.nsg13_hv_nmos[ids] @n.xzt.xp.xpo1.nsg13_hv_pmos[ids]
save @n.xbu.xp.xt1.nsg13_hv_nmos[ids] @n.xbu.xp.xta.nsg13_hv_nmos[ids] @n.xbu.xp.xtb.nsg13_hv_nmos[ids]
save @n.xbd.xp.xt1.nsg13_hv_nmos[ids] @n.xbd.xp.xta.nsg13_hv_nmos[ids] @n.xbd.xp.xtb.nsg13_hv_nmos[ids]
tran 5n 20u 0 50n

* balance, measured at the end of the 10 us pump phase
meas tran iq find @n.xzt.xp.xpo1.nsg13_hv_pmos[ids] at=12.5u
let tz = @n.xzt.xp.xt1.nsg13_hv_nmos[ids]+@n.xzt.xp.xta.nsg13_hv_nmos[ids]+@n.xzt.xp.xtb.nsg13_hv_nmos[ids]
let tu = @n.xbu.xp.xt1.nsg13_hv_nmos[ids]+@n.xbu.xp.xta.nsg13_hv_nmos[ids]+@n.xbu.xp.xtb.nsg13_hv_nmos[ids]
let td = @n.xbd.xp.xt1.nsg13_hv_nmos[ids]+@n.xbd.xp.xta.nsg13_hv_nmos[ids]+@n.xbd.xp.xtb.nsg13_hv_nmos[ids]
meas tran itail find tz at=12.5u
meas tran itu find tu at=12.5u
meas tran itd find td at=12.5u
meas tran ipu find i(v.xbu.vp) at=12.5u
meas tran ipd find i(v.xbd.vp) at=12.5u

* out2 over out1 with HOLD 20 mV off balance, PUMP at both ends of its range
meas tran h1 find i(v.xst.vh) at=12.5u
meas tran p1 find i(v.xst.vp) at=12.5u
meas tran h2 find i(v.xsb.vh) at=12.5u
meas tran p2 find i(v.xsb.vp) at=12.5u
meas tran h3 find i(v.xot.vh) at=12.5u
meas tran p3 find i(v.xot.vp) at=12.5u
meas tran h4 find i(v.xob.vh) at=12.5u
meas tran p4 find i(v.xob.vp) at=12.5u
meas tran ltop find i(v.xzt.vp) at=12.5u
meas tran lbot find i(v.xzb.vp) at=12.5u
meas tran loff avg i(v.xzb.vp) from=14u to=20u
* out2's PMOS mirror device XPO2 with PUMP at the top of its range (finding 21)
meas tran vs_sink find v(xst.xp.out2s) at=12.5u
meas tran vd_sink find v(xst.xp.out2p) at=12.5u
meas tran vs_src find v(xot.xp.out2s) at=12.5u
meas tran vd_src find v(xot.xp.out2p) at=12.5u

* transfer share
meas tran qsp0 find v(pfsp) at=2.9u
meas tran qsp1 find v(pfsp) at=9u
meas tran qsn0 find v(pfsn) at=2.9u
meas tran qsn1 find v(pfsn) at=9u
meas tran qmp0 find v(pfmp) at=2.9u
meas tran qmp1 find v(pfmp) at=9u
meas tran qmn0 find v(pfmn) at=2.9u
meas tran qmn1 find v(pfmn) at=9u
meas tran qlp0 find v(pflp) at=2.9u
meas tran qlp1 find v(pflp) at=9u
meas tran qln0 find v(pfln) at=2.9u
meas tran qln1 find v(pfln) at=9u
* pump and sampler current of one cell over a 10 us period
meas tran idda avg i(vdda) from=2.5u to=12.5u

* sampler alone
meas tran sp0 find v(hap) at=2.9u
meas tran sp1 find v(hap) at=6.9u
meas tran sn0 find v(han) at=2.9u
meas tran sn1 find v(han) at=6.9u
meas tran sz0 find v(haz) at=2.9u
meas tran sz1 find v(haz) at=6.9u
meas tran sr0 find v(har) at=2.9u
meas tran sr1 find v(har) at=6.9u
meas tran tx when v(xar.trip)=$&vdd/2 rise=1

* charges into the capacitors
let qsp = ccomp*(qsp1-qsp0)
let qsn = ccomp*(qsn1-qsn0)
let qmp = ccomp*(qmp1-qmp0)
let qmn = ccomp*(qmn1-qmn0)
let qlp = ccomp*(qlp1-qlp0)
let qln = ccomp*(qln1-qln0)
let sp = chold*(sp1-sp0)
let sn = chold*(sn1-sn0)
let sz = chold*(sz1-sz0)
let sr = chold*(sr1-sr0)

let iq_na = 1e9*iq
let itail_na = 1e9*itail
let tail_up_na = 1e9*itu
let tail_down_na = 1e9*itd
let tail_max_na = min(tail_up_na, tail_down_na)
let ipump_max_na = 1e9*min(abs(ipu), abs(ipd))
let ratio_sink_top = p1/h1
let ratio_sink_bot = p2/h2
let ratio_src_top = p3/h3
let ratio_src_bot = p4/h4
let compliance_pct = 100*max(abs(ratio_sink_top/ratio_sink_bot-1), abs(ratio_src_top/ratio_src_bot-1))
let leak_top_pa = 1e12*(ltop+(vdd-0.35)/1e13)
let leak_bot_pa = 1e12*(lbot+(vdd-1.2)/1e13)
let off_leak_pa = 1e12*(loff+(vdd-1.2)/1e13)
* sampled charge per volt from the sampler alone at 50 mV, where the trip-edge
* spikes are small against the signal; transferred charge per volt
let cse = (sp-sn)/(2*amid)
let ct_small = (qsn-qsp)/(2*asmall)
let ct_mid = (qmn-qmp)/(2*amid)
let ct_large = (qln-qlp)/(2*alarge)
let csamp_eff_ff = 1e15*cse
let ct_small_ff = 1e15*ct_small
let ct_mid_ff = 1e15*ct_mid
let ct_large_ff = 1e15*ct_large
let f_small = ct_small/cse
let f_mid = ct_mid/cse
let f_large = ct_large/cse
let q_large_fc = 1e15*abs(qlp)
let idd_na = -1e9*idda
let out2_vsd_v = min(vs_sink-vd_sink, vs_src-vd_src)
* sampled voltage against VIN at the instant TRIP crosses VDD/2, over the slope
let t_sample_ns = 1e9*((sr-sz)/(cse*ramp)-(tx-tcross))

echo "iq_na = $&iq_na"
echo "itail_na = $&itail_na"
echo "tail_up_na = $&tail_up_na"
echo "tail_down_na = $&tail_down_na"
echo "tail_max_na = $&tail_max_na"
echo "ipump_max_na = $&ipump_max_na"
echo "f_small = $&f_small"
echo "f_mid = $&f_mid"
echo "f_large = $&f_large"
echo "csamp_eff_ff = $&csamp_eff_ff"
echo "ct_small_ff = $&ct_small_ff"
echo "ct_mid_ff = $&ct_mid_ff"
echo "ct_large_ff = $&ct_large_ff"
echo "q_large_fc = $&q_large_fc"
echo "ratio_sink_top = $&ratio_sink_top"
echo "ratio_sink_bot = $&ratio_sink_bot"
echo "ratio_src_top = $&ratio_src_top"
echo "ratio_src_bot = $&ratio_src_bot"
echo "compliance_pct = $&compliance_pct"
echo "leak_top_pa = $&leak_top_pa"
echo "leak_bot_pa = $&leak_bot_pa"
echo "off_leak_pa = $&off_leak_pa"
echo "idd_na = $&idd_na"
echo "t_sample_ns = $&t_sample_ns"
echo "out2_vsd_v = $&out2_vsd_v"
.endc
.end
