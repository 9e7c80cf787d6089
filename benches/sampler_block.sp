sampler block testbench
* ==============================================================================
* sampler_block.sp  sampler pedestal into a capacitive HOLD
* ==============================================================================

.param vdd=3.3 vref=1.2 amp=10m err=10m

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include spice/sampler.spice

.csparam amp={amp}
.csparam err={err}
.csparam vdd={vdd}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VR     vr     0      {vref}
RR     vr     vref   1k

* ------------------------------------------------------------------------------
* TRIP with real edges, rising at 3 us
* ------------------------------------------------------------------------------
VTP    tp     0      pulse(0 {vdd} 3u 1n 1n 4u 1)
XI1P   tpb    tp     vdd    vdd    sg13_hv_pmos w=2u l=0.4u
XI1N   tpb    tp     0      0      sg13_hv_nmos w=1u l=0.45u
XI2P   trip   tpb    vdd    vdd    sg13_hv_pmos w=2u l=0.4u
XI2N   trip   tpb    0      0      sg13_hv_nmos w=1u l=0.45u

* ------------------------------------------------------------------------------
* Input settles at VREF + err before the trip
* ------------------------------------------------------------------------------
VIN    vs     0      pwl(0 0.2 0.5u 0.2 2.5u {vref+err})
RIN    vs     vin    1k

* HOLD as the pump input shows it at the trip edge
XDUT   vin    hold   trip   vdd    0      sampler
CH     hold   0      100f

* HOLD parked at VREF until 50 ns before the trip, as the pump parks it,
* because SAMP couples onto HOLD while VIN settles
VPK    pk     0      pwl(0 {vdd} 2.95u {vdd} 2.951u 0)
VPKB   pkb    0      pwl(0 0 2.95u 0 2.951u {vdd})
XPKN   hold   pk     vref   0      sg13_hv_nmos w=0.3u l=0.45u
XPKP   hold   pkb    vref   vdd    sg13_hv_pmos w=0.6u l=0.4u

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The pedestal is the HOLD step at zero error, interpolated between a late
* (+amp) and an early (-amp) run, so the load capacitance drops out. Each step
* starts after the park switch has opened, and the error is taken from the
* level where HOLD was left, so the park switch's own charge is left out.
.control
set num_threads=1
save v(hold) v(vin) v(vref) v(trip) v(xdut.trip2)

tran 5n 7u 0 20n
let half = vdd/2
meas tran ttrip when v(trip)=$&half rise=1
meas tran topen when v(xdut.trip2)=$&half rise=1
let open_ns = 1e9*(topen-ttrip)
set open_nsv = "$&open_ns"
meas tran hp0 find v(hold) at=2.99u
meas tran hp1 find v(hold) at=6.9u
let dhp = hp1-hp0
set dhpv = "$&dhp"

alterparam err=-10m
reset
tran 5n 7u 0 20n
meas tran hn0 find v(hold) at=2.99u
meas tran hn1 find v(hold) at=6.9u
meas tran rn0 find v(vref) at=2.99u
let dhn = hn1-hn0

let dhpx = $dhpv
let start = hn0-rn0
let pedestal_mv = -1000*(amp*(dhpx+dhn)/(dhpx-dhn)+start)
let share = (dhpx-dhn)/(2*amp)
echo "pedestal_mv = $&pedestal_mv"
echo "share = $&share"
echo "open_ns = $open_nsv"
.endc
.end
