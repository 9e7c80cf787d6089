* ==============================================================================
* pump.spice  charge-pump OTA with two cascoded outputs
* ==============================================================================

.subckt pump VREF HOLD PUMP NBIAS TRIP PD VDD VSS

* ------------------------------------------------------------------------------
* Local logic
* ------------------------------------------------------------------------------
* Long gates slow the local edges to about a nanosecond. Sub-100 ps edges on
* the steering switches stopped ngspice at fast-corner reset edges.

* power-down complement
XPDBP   pdb     PD      VDD     VDD     sg13_hv_pmos w=0.6u l=1u    ; slow logic edge
XPDBN   pdb     PD      VSS     VSS     sg13_hv_nmos w=0.3u l=1u    ; slow logic edge

* pump enable: TRIP high and not power-down
XENP1   pumponb TRIP    VDD     VDD     sg13_hv_pmos w=0.6u l=1u    ; slow logic edge
XENP2   pumponb pdb     VDD     VDD     sg13_hv_pmos w=0.6u l=1u    ; slow logic edge
XENN1   pumponb TRIP    nand    VSS     sg13_hv_nmos w=0.6u l=1u    ; series pair, doubled width
XENN2   nand    pdb     VSS     VSS     sg13_hv_nmos w=0.6u l=1u    ; series pair, doubled width
XENIP   pumpon  pumponb VDD     VDD     sg13_hv_pmos w=0.6u l=1u    ; slow logic edge
XENIN   pumpon  pumponb VSS     VSS     sg13_hv_nmos w=0.3u l=1u    ; slow logic edge

* dump enable: TRIP low, also in power-down
XDNP    dumpon  TRIP    VDD     VDD     sg13_hv_pmos w=0.6u l=1u    ; slow logic edge
XDNN    dumpon  TRIP    VSS     VSS     sg13_hv_nmos w=0.3u l=1u    ; slow logic edge
XDNIP   dumponb dumpon  VDD     VDD     sg13_hv_pmos w=0.6u l=1u    ; slow logic edge
XDNIN   dumponb dumpon  VSS     VSS     sg13_hv_nmos w=0.3u l=1u    ; slow logic edge

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* floor, two and a half NBIAS units: the follower (out1 on HOLD) then moves
* most of the sampled charge in a 2.2 us pump phase at 200 kHz, while the
* balanced branch stays under 5 nA (design notes 3.20)
XT1     tail    NBIAS   floor   VSS     sg13_hv_nmos w=5u l=10u     ; 2.5 NBIAS units, 25 nA floor
XTS     floor   pdb     VSS     VSS     sg13_hv_nmos w=1u l=0.45u   ; switch, negligible drop

* adaptive legs, bounded by the limiter
XTL     tail    NBIAS   boost   VSS     sg13_hv_nmos w=10u l=10u m=2 ; 10 NBIAS units, soft limit
XTA     boost   recta   VSS     VSS     sg13_hv_nmos w=1u l=1u m=5  ; five DA units, gain about 1
XTB     boost   rectb   VSS     VSS     sg13_hv_nmos w=1u l=1u m=5  ; five DB units, gain about 1

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The HOLD side is split: M2A drives out1, M2B drives out2, M2S senses for the
* adaptive tail. Every piece sits at the same current density as its VREF twin.
XM1A    refd    VREF    tail    VSS     sg13_hv_nmos w=4u l=10u     ; 40 um2 for matching
XM1B    refd    VREF    tail    VSS     sg13_hv_nmos w=4u l=10u     ; 40 um2 for matching
XM1S    sense1  VREF    tail    VSS     sg13_hv_nmos w=2u l=10u     ; sense, one fifth of a side
XM2A    out1n   HOLD    tail    VSS     sg13_hv_nmos w=4u l=10u     ; 40 um2 for matching
XM2B    out2n   HOLD    tail    VSS     sg13_hv_nmos w=4u l=10u     ; 40 um2 for matching
XM2S    sense2  HOLD    tail    VSS     sg13_hv_nmos w=2u l=10u     ; sense, one fifth of a side

XNC1    mirror  vcn     refd    VSS     sg13_hv_nmos w=0.6u l=1.5u  ; two cascode units: refd at out1n

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
XPD1A   mirrord mirror  VDD     VDD     sg13_hv_pmos w=4u l=10u     ; 40 um2 for matching
XPD1B   mirrord mirror  VDD     VDD     sg13_hv_pmos w=4u l=10u     ; 40 um2 for matching
XPC1    mirror  vcp     mirrord VDD     sg13_hv_pmos w=4u l=0.5u    ; two cascode units

* The mirror takes M1A and M1B's current; no output copies it any more (out1
* and out2 take their PMOS half from the sense diode). A 1.8 nA keep-alive
* holds it within tens of millivolts of its operating point in power-down, so
* refd and the tail are where they were at release.
XKA1    mirror  NBIAS   keep    VSS     sg13_hv_nmos w=0.5u l=10u   ; 1.8 nA from NBIAS
XKA2    keep    PD      VSS     VSS     sg13_hv_nmos w=0.5u l=0.45u ; switch

* out1 is built like out2: it takes its PMOS half from the sense diode, drives
* HOLD while TRIP is high and its own trim node while TRIP is low, where it is
* trimmed with HOLD parked at VREF. Both outputs then balance at VREF.
XPO1    out1p   sense1  out1s   VDD     sg13_hv_pmos w=1.65u l=2u   ; 0.825 of two S1 units, see trim
XPO1S   out1s   PD      VDD     VDD     sg13_hv_pmos w=0.3u l=1u    ; small charge, low leakage
XPC1H   HOLD    gppump  out1p   VDD     sg13_hv_pmos w=2u l=0.5u    ; cascode unit: out2 headroom (finding 21)
XPC1T   trim1   gpdump  out1p   VDD     sg13_hv_pmos w=2u l=0.5u    ; cascode unit: out2 headroom (finding 21)
XNC1H   HOLD    gnpump  out1n   VSS     sg13_hv_nmos w=0.3u l=1.5u  ; cascode unit: out1n near 1.05 V
XNC1T   trim1   gndump  out1n   VSS     sg13_hv_nmos w=0.3u l=1.5u  ; cascode unit: out1n near 1.05 V

* out2, like out1, takes its PMOS half from the small, fast sense diode, not
* from the mirror. Charge stored on the slow mirror node would otherwise relax
* into the trim nodes after every phase and cancel most of the loop's gain.
XPO2    out2p   sense1  out2s   VDD     sg13_hv_pmos w=1.65u l=2u   ; 0.825 of two S1 units, see trim
XPO2S   out2s   PD      VDD     VDD     sg13_hv_pmos w=0.3u l=1u    ; small charge, low leakage
XPC2P   PUMP    gppump  out2p   VDD     sg13_hv_pmos w=2u l=0.5u    ; cascode unit: out2 headroom (finding 21)
XPC2D   trim    gpdump  out2p   VDD     sg13_hv_pmos w=2u l=0.5u    ; cascode unit: out2 headroom (finding 21)

* ------------------------------------------------------------------------------
* out2 NMOS cascodes
* ------------------------------------------------------------------------------
XNC2P   PUMP    gnpump  out2n   VSS     sg13_hv_nmos w=0.3u l=1.5u  ; cascode unit, as out1's
XNC2D   trim    gndump  out2n   VSS     sg13_hv_nmos w=0.3u l=1.5u  ; cascode unit, as out1's

* ------------------------------------------------------------------------------
* Rectifier
* ------------------------------------------------------------------------------
* recta carries the sense current of the VREF side minus 0.85 of the HOLD side,
* rectb the reverse, so each keeps a standing current at balance and the tail
* rises with |I1 - I2|. Small devices keep the nodes fast; their mismatch only
* moves the adaptive gain, which the limiter bounds.
XS1     sense1  sense1  VDD     VDD     sg13_hv_pmos w=1u l=2u      ; small, fast node
XKB1    sense1  NBIAS   keepm   VSS     sg13_hv_nmos w=0.3u l=10u   ; two in series, 0.4 nA keep-alive
XKB2    keepm   NBIAS   keeps   VSS     sg13_hv_nmos w=0.3u l=10u   ; two in series, 0.4 nA keep-alive
XKB3    keeps   PD      VSS     VSS     sg13_hv_nmos w=0.3u l=0.45u ; switch
XS1A    recta   sense1  VDD     VDD     sg13_hv_pmos w=1u l=2u      ; copy of S1
XS1N    sink1   sense1  VDD     VDD     sg13_hv_pmos w=1u l=2u      ; copy of S1
XS2     sense2  sense2  VDD     VDD     sg13_hv_pmos w=1u l=2u      ; small, fast node
XS2B    rectb   sense2  VDD     VDD     sg13_hv_pmos w=1u l=2u      ; copy of S2
XS2N    sink2   sense2  VDD     VDD     sg13_hv_pmos w=1u l=2u      ; copy of S2

XN1     sink1   sink1   VSS     VSS     sg13_hv_nmos w=2u l=1u      ; small, fast node
XN1B    rectb   sink1   VSS     VSS     sg13_hv_nmos w=1.7u l=1u    ; 0.85 of N1
XN2     sink2   sink2   VSS     VSS     sg13_hv_nmos w=2u l=1u      ; small, fast node
XN2A    recta   sink2   VSS     VSS     sg13_hv_nmos w=1.7u l=1u    ; 0.85 of N2
XDA     recta   recta   VSS     VSS     sg13_hv_nmos w=1u l=1u      ; unit of the TA leg
XDB     rectb   rectb   VSS     VSS     sg13_hv_nmos w=1u l=1u      ; unit of the TB leg

XRAP    recta   PD      VSS     VSS     sg13_hv_nmos w=0.3u l=0.45u ; switch
XRBP    rectb   PD      VSS     VSS     sg13_hv_nmos w=0.3u l=0.45u ; switch

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Every steering edge draws gate charge from vcn and vcp: at 200 kHz more than
* a 1.8 nA leg restores, and the lines ran away (design notes 3.9). Each line is
* therefore driven by a source follower of a quiet reference leg, which
* restores it with a current exponential in the disturbance. The reference legs
* stay on in power-down so the cascodes are ready at release; the follower legs
* are cut. vcp gives the PMOS copies about 0.18 V of drain-source voltage at
* typical; vcn sets the NMOS cascode sources near 1.05 V.
XBN     vcpr    NBIAS   VSS     VSS     sg13_hv_nmos w=0.5u l=10u   ; 1.8 nA from NBIAS
XBP1    vcpa    vcpa    vcpmid  VDD     sg13_hv_pmos w=0.3u l=10u   ; weak diode sets copy headroom
XBP2    vcpmid  vcpa    VDD     VDD     sg13_hv_pmos w=0.3u l=10u   ; weak diode sets copy headroom
XPFR    vcpr    vcpr    vcpa    VDD     sg13_hv_pmos w=1u l=0.5u    ; level of the follower gate
XBP3    vcp     vcp     vcpmid2 VDD     sg13_hv_pmos w=0.3u l=10u   ; copy of XBP1
XBP4    vcpmid2 vcp     vcpsw   VDD     sg13_hv_pmos w=0.3u l=10u   ; copy of XBP2
XBPS    vcpsw   PD      VDD     VDD     sg13_hv_pmos w=0.3u l=1u    ; follower leg off in power-down
XPF     VSS     vcpr    vcp     VDD     sg13_hv_pmos w=1u l=0.5u    ; follower: sinks the gate charge
XBC1    vcnr    vcpa    vcnmid  VDD     sg13_hv_pmos w=0.3u l=10u   ; copy of the vcp leg
XBC2    vcnmid  vcpa    VDD     VDD     sg13_hv_pmos w=0.3u l=10u   ; copy of the vcp leg
XCNR    vcnr    vcnr    vcnm    VSS     sg13_hv_nmos w=2.4u l=0.5u  ; level of the follower gate
XCNA    vcnm    vcnm    VREF    VSS     sg13_hv_nmos w=24u l=0.5u   ; as XCN
XNF     vcnd    vcnr    vcn     VSS     sg13_hv_nmos w=2.4u l=0.5u  ; follower: sources the gate charge
XNFS    vcnd    PD      VDD     VDD     sg13_hv_pmos w=0.3u l=1u    ; follower leg off in power-down
XCN     vcn     vcn     VREF    VSS     sg13_hv_nmos w=24u l=0.5u   ; low density: cascode sources near 1.05 V
XCVR    vcnr    VSS     cap_cmim w=5.8u l=5.8u                      ; 50 fF, quiet follower gate
XCPR    vcpr    VDD     cap_cmim w=5.8u l=5.8u                      ; 50 fF, quiet follower gate

XCVP    vcp     VDD     cap_cmim w=8.2u l=8.2u                      ; 100 fF, steering glitch
XCVN    vcn     VSS     cap_cmim w=8.2u l=8.2u                      ; 100 fF, steering glitch

* ------------------------------------------------------------------------------
* out2 steering
* ------------------------------------------------------------------------------
* The NMOS cascode gates turn off at VREF, not VSS, so NMOS and PMOS gates swing
* by nearly the same 0.67 V. In power-down the off level drops to VSS. The long
* NMOS switches give the NMOS cascode gates edges of a few nanoseconds; faster
* edges stopped ngspice at trip edges in the whole macro at the fast corner.
XGNP1   gnpump  pumpon  vcn     VSS     sg13_hv_nmos w=0.3u l=4u    ; long, gentle gate edges
XGNP2   gnpump  pumponb offlvl  VSS     sg13_hv_nmos w=0.3u l=4u    ; long, gentle gate edges
XGNX1   gndump  dumpon  vcn     VSS     sg13_hv_nmos w=0.3u l=4u    ; long, gentle gate edges
XGNX2   gndump  dumponb offlvl  VSS     sg13_hv_nmos w=0.3u l=4u    ; long, gentle gate edges
XGPP1   gppump  pumponb vcp     VDD     sg13_hv_pmos w=0.3u l=0.4u  ; minimum switch
XGPP2   gppump  pumpon  VDD     VDD     sg13_hv_pmos w=0.3u l=0.4u  ; minimum switch
XGPD1   gpdump  dumponb vcp     VDD     sg13_hv_pmos w=0.3u l=0.4u  ; minimum switch
XGPD2   gpdump  dumpon  VDD     VDD     sg13_hv_pmos w=0.3u l=0.4u  ; minimum switch

* off level of the NMOS cascode gates
XNOF1   offlvl  pdb     VREF    VSS     sg13_hv_nmos w=0.3u l=0.45u ; minimum switch
XNOF2   offlvl  PD      VSS     VSS     sg13_hv_nmos w=0.3u l=0.45u ; minimum switch

* ------------------------------------------------------------------------------
* out1 and out2 trim
* ------------------------------------------------------------------------------
* While TRIP is low, with HOLD parked at VREF, the dump cascodes integrate the
* net out2 current on trim, which sets MT until out2 is balanced, and the net
* out1 current on trim1, which sets MT1. While TRIP is high both hold, so out1
* settles HOLD at VREF and out2 is balanced there (finding 17, design notes
* 3.11). XPO1 and XPO2 are sized short of M2A and M2B so that MT1 and MT carry
* about a third of the branch current at every corner and sample. That
* standing share scales with the tail, so a change of the tail between the two
* phases moves out2's balance by only a third of the branch current times that
* change.
XMT     out2p   trim    trims   VDD     sg13_hv_pmos w=1u l=10u     ; long, high output resistance
XMTS    trims   PD      VDD     VDD     sg13_hv_pmos w=0.3u l=1u    ; small charge, low leakage
XCAZ    trim    VDD     cap_cmim w=8.2u l=8.2u                      ; 0.1 pF to VDD (MT's source): light-load null settles, design notes 3.14
XMT1    out1p   trim1   trim1s  VDD     sg13_hv_pmos w=1u l=10u     ; as MT
XMT1S   trim1s  PD      VDD     VDD     sg13_hv_pmos w=0.3u l=1u    ; small charge, low leakage
XCAZ1   trim1   VDD     cap_cmim w=8.2u l=8.2u                      ; 0.1 pF to VDD (MT1's source)

* Half-area dummies driven by the pump cascode gates cancel the overlap kick
* that the dump cascodes give each trim node at every TRIP edge.
XDMN    trim    gnpump  trim    VSS     sg13_hv_nmos w=0.3u l=0.75u ; half of XNC2D
XDMP    trim    gppump  trim    VDD     sg13_hv_pmos w=1u l=0.5u    ; half of XPC2D
XDMN1   trim1   gnpump  trim1   VSS     sg13_hv_nmos w=0.3u l=0.75u ; half of XNC1T
XDMP1   trim1   gppump  trim1   VDD     sg13_hv_pmos w=1u l=0.5u    ; half of XPC1T

* ------------------------------------------------------------------------------
* HOLD park
* ------------------------------------------------------------------------------
* HOLD is tied to VREF whenever out2 is off PUMP. The untransferred residue
* then goes to VREF instead of through out1 and out2, so it never reaches trim.
* The PMOS width balances the charge that this switch and Scomp leave on HOLD at
* the trip edge, which centres the null of sampler and pump.
XPKN    HOLD    pumponb VREF    VSS     sg13_hv_nmos w=0.3u l=0.45u ; minimum switch
XPKP    HOLD    pumpon  VREF    VDD     sg13_hv_pmos w=1.5u l=0.4u  ; charge balance, see above

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
CwHOLD  HOLD    VSS     3f                                          ; estimate
CwPUMP  PUMP    VSS     3f                                          ; estimate
Cwmirror mirror VSS     3f                                          ; estimate
Cwtrim  trim    VSS     2f                                          ; estimate
Cwtrim1 trim1   VSS     2f                                          ; estimate

.ends pump
