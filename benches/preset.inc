* ==============================================================================
* preset.inc  VBIAS held at a start value until 1 us
* ==============================================================================
* A bench conductance holds VBIAS at vbias_start, which the including deck sets,
* until 1 us and then releases it. An .ic alone is lost when the operating
* point needs ngspice's transient fallback, which it does at the slow corner
* (design notes 2.3 and 3.13).

VPRE   vpre   0      {vbias_start}
VHOLD  vhold  0      PWL(0 1 1u 1 1.01u 0)

* A conductance of 1 mS times v(vhold), linear in the node voltages, in place
* of a switch: the switch's hysteresis stopped the operating point of the
* supply bench with the drawn blocks extracted (design notes 10.4).
BPRE   xdut.vbias vpre I = (v(xdut.vbias) - v(vpre)) * v(vhold) * 1e-3

* The operating point of the whole macro can also fail with NaN on every node
* from the default first guess. A first guess for PBIAS near its diode level
* helps; it is a guess only and sets no value.
.nodeset v(xdut.pbias)={vdd-0.7} v(xdut.nbias)=0.53
