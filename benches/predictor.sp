predictor block testbench
* ==============================================================================
* predictor.sp  predictor advance, settling and power-down
* ==============================================================================

.param vdd=3.3 slope=0.5

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/predictor.spice

.csparam vdd={vdd}
.csparam slope={slope}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd      vdd 0 {vdd}
Vblock   vdd vddblock 0
Ibias    pbias 0 20n
XMbias   pbias pbias vdd vdd sg13_hv_pmos w=2u l=8u

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Power-down until 1 us, first rise at 2 us, then 100 kHz trapezoids
Vpd      pd 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vpdb     pdb 0 pwl(0 0 1u 0 1.005u {vdd})
Vsource  vsource 0 pulse(0.2 1.7 2u {1.5u/slope} 100n {(10u-1.5u/slope-100n)/2} 10u)
Rsource  vsource vin 1k
Vrefsrc  vrefsrc 0 1.2
Rref     vrefsrc vref 1k

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------
Xpred    vin vref vpred pbias reset pd pdb vddblock 0 predictor
* comparator inverting input, a PMOS gate of about 40 um2
Cload    vpred 0 100f
* the comparator's reset diode, with its own ammeter
Vreset   vddblock rsrc 0
XMreset  reset reset rsrc rsrc sg13_hv_pmos w=2u l=1u

.control
set num_threads=1
option reltol=1e-4 method=gear
save vin vref vpred vblock#branch vrefsrc#branch vreset#branch

* ------------------------------------------------------------------------------
* Rest point, power-down released
* ------------------------------------------------------------------------------
dc vpd 0 0 1
let offset = 1000*(v(vpred)-v(vref))
let idd = 1e9*i(vblock)
set offset_mv = "$&offset"
set idd_na = "$&idd"

* ------------------------------------------------------------------------------
* Transient, power-down then four cycles
* ------------------------------------------------------------------------------
tran 2n 42u 0 5n

let drop = v(vref)-v(vpred)
let iblock = 1e9*i(vblock)
let iref = -1e9*i(vrefsrc)
foreach name pd_idd_na pd_drop wake_cross wake_ref cross4 ref4 drop4 top4 final4 settle4 vpred_min_v avg_idd_na iref_na reset_q reset_tail
  let $name = -1e30
end

* power-down, before release at 1 us
meas tran pd_idd_na avg iblock from=0.5u to=0.95u
meas tran pd_drop find drop at=0.95u

* first ramp after release
meas tran wake_cross when v(vin)=v(vpred) rise=1 from=2u
meas tran wake_ref when v(vin)=v(vref) rise=1 from=2u

* fourth cycle, from 32 us
meas tran cross4 when v(vin)=v(vpred) rise=1 from=32u
meas tran ref4 when v(vin)=v(vref) rise=1 from=32u
meas tran drop4 find drop at=ref4
meas tran top4 when v(vin)=1.65 rise=1 from=32u
meas tran final4 find drop at=top4
let level4 = 0.95*final4
meas tran settle4 when drop=$&level4 rise=1 from=32u
meas tran vpred_min_v min v(vpred) from=32u to=42u
meas tran avg_idd_na avg iblock from=32u to=42u
meas tran iref_na avg iref from=32u to=42u

* clamp current through RESET on the fourth fall and 0.6 us after it
let ireset = 1e15*i(vreset)
let tfall4 = 32u + 1.5u/slope + (10u - 1.5u/slope - 100n)/2
let tend4 = tfall4 + 300n
let tafter4 = tfall4 + 600n
meas tran reset_q integ ireset from=$&tfall4 to=$&tend4
meas tran reset_tail find ireset at=$&tafter4

* figures, printed only when every measure above succeeded
let valid = 1
foreach name pd_idd_na pd_drop wake_cross wake_ref cross4 ref4 drop4 top4 final4 settle4 vpred_min_v avg_idd_na iref_na reset_q reset_tail
  let value = $name
  if value = -1e30
    echo "error: measure $name failed"
    let valid = 0
  end
end

if valid = 1
  let advance_ns = 1000*drop4/slope
  let lead_ns = 1e9*(ref4-cross4)
  let settle_ns = 1e9*(settle4-32u)
  let wake_lead_ns = 1e9*(wake_ref-wake_cross)
  let pd_offset_mv = -1000*pd_drop
  echo "advance_ns = $&advance_ns"
  echo "lead_ns = $&lead_ns"
  echo "settle_ns = $&settle_ns"
  echo "wake_lead_ns = $&wake_lead_ns"
  echo "vpred_min_v = $&vpred_min_v"
  echo "offset_mv = $offset_mv"
  echo "pd_offset_mv = $&pd_offset_mv"
  echo "idd_na = $idd_na"
  echo "avg_idd_na = $&avg_idd_na"
  echo "pd_idd_na = $&pd_idd_na"
  echo "iref_na = $&iref_na"
  let reset_tail_na = 1e-6*reset_tail
  echo "reset_charge_fc = $&reset_q"
  echo "reset_tail_na = $&reset_tail_na"
end
.endc

.end
