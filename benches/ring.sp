* ring bench: switch-node ring after each crossing, ARM from the controller
* ==============================================================================
* ring.sp  trip error and edge count with the switch node's ring
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/predictor.spice
.include spice/comparator.spice
.include spice/bias.spice
.include spice/sampler.spice
.include spice/pump.spice
.include spice/arm.spice
.include spice/powerdown.spice
.include spice/lookahead.spice
.include benches/fixture.inc
.include benches/preset.inc

.param vdd=3.3 vddl=1.2 slope=1.0 armed=1
.param ring_amp=0.8 ring_freq=5e6 ring_decay=1e-6
.param arm_lead=50e-9 arm_hold=100e-9
.param vbias_start={vdd-0.65}
.param period=10u tstart=5u tfall=100n
.param trise={1.5u/slope} thigh={(period-trise-tfall)/2}
* From the preset, 35 cycles leave the last 10 settled at every corner.
.param cycles=35
.csparam period={period}
.csparam tstart={tstart}
.csparam cycles={cycles}
.csparam vddl={vddl}
.csparam slope={slope}
.csparam trise={trise}
.csparam thigh={thigh}
.csparam ring_freq={ring_freq}
.csparam armed={armed}
.csparam arm_lead={arm_lead}
.csparam arm_hold={arm_hold}

* ------------------------------------------------------------------------------
* ARM
* ------------------------------------------------------------------------------
* armed = 0 ties ARM to VDDL in place of the controller (the known behaviour
* without ARM).
.if (armed > 0.5)
.include benches/controller.inc
.else
VARM   arm    vddl   0
.endif

* ------------------------------------------------------------------------------
* Trapezoid and ring
* ------------------------------------------------------------------------------
* The ring starts at the top of each ramp, going down first. It is cut at the
* end of the last whole ring period that ends 200 ns or more before the fall,
* where the sine is at zero, so VIN takes no step.
.param ring_start={tstart + trise}
.param ring_length={floor(ring_freq*(thigh - 200n))/ring_freq}

VSRC   vtrap  0      PULSE(0.2 1.7 {tstart} {trise} {tfall} {thigh} {period})
BPHASE phase  0      V = time < {ring_start} ? -1 :
+                        time - {ring_start} - {period}*floor((time - {ring_start})/{period})
BRING  vsrc   vtrap  V = v(phase) >= 0 && v(phase) < {ring_length} ?
+                        -{ring_amp}*exp(-v(phase)/{ring_decay})*sin({2*pi*ring_freq}*v(phase)) : 0
VPDL   pd_l   0      0

* VBIAS is preset at VDD - 0.65 V by the fixture (vbias_start)

.control
set num_threads=1
save vin vref zc zc_l arm xdut.vbias xdut.edge xdut.trip xdut.xarm.q

* The max step is a fortieth of the ring period, so the ring is resolved even
* where the truncation error would allow longer steps.
let tstop = tstart + cycles*period
let tmax = 1/(40*ring_freq)
tran $&tmax $&tstop 0 $&tmax

set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vin) v(vref) v(zc) v(zc_l) v(xdut.vbias)
set numdgt=6
wrdata arm.dat v(arm) v(xdut.edge) v(xdut.xarm.q) v(xdut.trip)

* lowest VIN in the last high dwell
let tlast = tstop - period
let t1 = tlast + trise
let t2 = t1 + thigh
meas tran vin_dip_v min v(vin) from=$&t1 to=$&t2

* ARM's edges in the last cycle, from the true crossing and the start of the
* fall, and their largest departure from the controller's settings
if armed > 0.5
  let half = vddl/2
  meas tran arm_down when v(arm)=$&half fall=1 from=$&tlast
  meas tran arm_up when v(arm)=$&half rise=1 from=$&tlast
  let hold = arm_down - tlast - 1u/slope
  let lead = t2 - arm_up
  let skew = max(abs(hold - arm_hold), abs(lead - arm_lead))*1e9
  let hold = hold*1e9
  let lead = lead*1e9
  echo "arm_hold_ns = $&hold"
  echo "arm_lead_ns = $&lead"
  echo "arm_skew_ns = $&skew"
end

let points = length(time)
echo "time_points = $&points"
.endc
.end
