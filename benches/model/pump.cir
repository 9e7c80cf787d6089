* ==============================================================================
* pump.cir  sampled charge, transfer share, null and out1 of sampler and pump
* ==============================================================================
* Every cell has its own reference, NBIAS diode and TRIP driver, so the cells
* do not disturb each other through shared high-impedance nets. TRIP rises at
* 3 us and stays high for 4.5 us, as in the macro at 100 kHz and 0.5 V/us.
* Charges are taken from voltage steps on bench capacitors.

.subckt tripdrv trip vdd vss
vtp tp vss pulse(0 {vdd} 3u 1n 1n 4.5u 1)
xi1p tpb tp vdd vdd sg13_hv_pmos w=2u l=0.4u
xi1n tpb tp vss vss sg13_hv_nmos w=1u l=0.45u
xi2p trip tpb vdd vdd sg13_hv_pmos w=2u l=0.4u
xi2n trip tpb vss vss sg13_hv_nmos w=1u l=0.45u
.ends

.subckt biasref vref nbias vdd vss
vr vr vss 1.2
rr vr vref 1k
ib vdd nbias 10n
xd nbias nbias vss vss sg13_hv_nmos w=2u l=10u
.ends

* sampler and pump onto a bench Ccomp; VIN settles at VREF+err before the trip
.subckt xfer pump vdd vss params: err=0
xb vref nbias vdd vss biasref
xt trip vdd vss tripdrv
vin vs vss pwl(0 0.2 0.5u 0.2 2.5u {1.2+err})
rin vs vin 1k
xs vin hold trip vdd vss sampler
xp vref hold pump nbias trip vss vdd vss pump
cc pump vss {ccomp}
.ends

* pump alone, HOLD stepped by dh at the trip, PUMP held in its range
.subckt forced vdd vss params: dh=0
xb vref nbias vdd vss biasref
xt trip vdd vss tripdrv
vh hold vss pwl(0 1.2 3.001u 1.2 3.002u {1.2+dh})
vp pump vss {vdd-0.65}
xp vref hold pump nbias trip vss vdd vss pump
.ends

* sampler alone into a large capacitor at VREF
.subckt alone hold vdd vss params: err=0
xt trip vdd vss tripdrv
vin vs vss pwl(0 0.2 0.5u 0.2 2.5u {1.2+err})
rin vs vin 1k
xs vin hold trip vdd vss sampler
ch hold vss 20p
.ends

* the same with VIN crossing VREF at 0.5 V/us when the TRIP source switches
.subckt aloneramp hold trip vdd vss
xt trip vdd vss tripdrv
vin vs vss pwl(0 0.2 1u 0.2 {3.001u+0.4u} 1.4)
rin vs vin 1k
xs vin hold trip vdd vss sampler
ch hold vss 20p
.ends

* ------------------------------------------------------------------------------
* Supplies and cells
* ------------------------------------------------------------------------------
VDD      vdd     0       {vdd}

xxp      pxp     vdd     0       xfer err={asmall}
xxn      pxn     vdd     0       xfer err={-asmall}
.ic v(pxp)={vdd-0.65} v(pxn)={vdd-0.65}

xfp      vdd     0       forced dh={asmall}
xfn      vdd     0       forced dh={-asmall}
xlp      vdd     0       forced dh={alarge}
xln      vdd     0       forced dh={-alarge}

xap      hap     vdd     0       alone err={amid}
xan      han     vdd     0       alone err={-amid}
xar      har     trr     vdd     0       aloneramp
.ic v(hap)=1.2 v(han)=1.2 v(har)=1.2

.control
set num_threads=1
save v(pxp) v(pxn) v(hap) v(han) v(har) v(trr) v(xar.vin)
save i(v.xfp.vh) i(v.xfn.vh) i(v.xln.vh) i(v.xlp.vh) i(v.xfp.vp) i(v.xfn.vp)
tran 5n 10u 0 20n

* out1 and out2 currents 2 us into the pump phase
meas tran ifp find i(v.xfp.vh) at=5u
meas tran ifn find i(v.xfn.vh) at=5u
meas tran ilp find i(v.xlp.vh) at=5u
meas tran iln find i(v.xln.vh) at=5u
meas tran ofp find i(v.xfp.vp) at=5u
meas tran ofn find i(v.xfn.vp) at=5u

* charge onto Ccomp over the phase, and sampled charge
meas tran cp0 find v(pxp) at=2.9u
meas tran cp1 find v(pxp) at=9.5u
meas tran cn0 find v(pxn) at=2.9u
meas tran cn1 find v(pxn) at=9.5u
meas tran sp0 find v(hap) at=2.9u
meas tran sp1 find v(hap) at=7.4u
meas tran sn0 find v(han) at=2.9u
meas tran sn1 find v(han) at=7.4u
meas tran sr0 find v(har) at=2.9u
meas tran sr1 find v(har) at=7.4u
let half = vdd/2
meas tran ttrip when v(trr)=$&half rise=1
meas tran tcross when v(xar.vin)=1.2 rise=1

let dcp = cp1 - cp0
let dcn = cn1 - cn0
let qs = 20p*((sp1 - sp0) - (sn1 - sn0))/(2*amid)
let qzero = 20p*((sp1 - sp0) + (sn1 - sn0))/2
let qt = ccomp*(dcn - dcp)/(2*asmall)
let null_mv = -1e3*asmall*(dcp + dcn)/(dcp - dcn)
let csamp_ff = 1e15*qs
let share = qt/qs
let gm_ns = 1e9*(ifn - ifp)/(2*asmall)
let ipump_na = 1e9*min(abs(ilp), abs(iln))
let out2_ratio = (ofn - ofp)/(ifn - ifp)
let t_sample_ns = 1e9*((20p*(sr1 - sr0) - qzero)/(qs*0.5e6) - (ttrip - tcross))
let pedestal_mv = -1e3*qzero/qs
echo "csamp_ff = $&csamp_ff"
echo "share = $&share"
echo "null_mv = $&null_mv"
echo "gm_ns = $&gm_ns"
echo "ipump_na = $&ipump_na"
echo "out2_ratio = $&out2_ratio"
echo "t_sample_ns = $&t_sample_ns"
echo "pedestal_mv = $&pedestal_mv"
.endc
