* ==============================================================================
* preset.inc  VBIAS held at a start value until 1 us
* ==============================================================================
* A bench switch holds VBIAS at vbias_start, which the including deck sets,
* until 1 us and then releases it. An .ic alone is lost when the operating
* point needs ngspice's transient fallback, which it does at the slow corner
* (design notes 2.3 and 3.13).

VPRE   vpre   0      {vbias_start}
VHOLD  vhold  0      PWL(0 1 1u 1 1.01u 0)
SPRE   xdut.vbias vpre vhold 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1k roff=1e15

* The operating point of the whole macro can fail with NaN on every node from
* the default first guess (design notes 10.4). A first guess for PBIAS near
* its diode level lets it converge; it is a guess only and sets no value.
.nodeset v(xdut.pbias)={vdd-0.7} v(xdut.nbias)=0.53
