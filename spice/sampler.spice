* ==============================================================================
* sampler.spice  error sampler with half-overlapping transmission gates
* ==============================================================================

.subckt sampler VIN HOLD TRIP VDD VSS

* ------------------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------------------
* Ssamp's drive trails Scomp's by two inverters. The switches overlap on the
* trip edge and break before make at the reset.
XI1P    TRIPB1  TRIP    VDD     VDD     sg13_hv_pmos w=0.6u l=0.4u  $ minimum inverter
XI1N    TRIPB1  TRIP    VSS     VSS     sg13_hv_nmos w=0.3u l=0.45u $ minimum inverter
XI2P    TRIP1   TRIPB1  VDD     VDD     sg13_hv_pmos w=0.6u l=0.4u  $ minimum inverter
XI2N    TRIP1   TRIPB1  VSS     VSS     sg13_hv_nmos w=0.3u l=0.45u $ minimum inverter
XI3P    TRIPB2  TRIP1   VDD     VDD     sg13_hv_pmos w=0.6u l=0.4u  $ minimum inverter
XI3N    TRIPB2  TRIP1   VSS     VSS     sg13_hv_nmos w=0.3u l=0.45u $ minimum inverter
XI4P    TRIP2   TRIPB2  VDD     VDD     sg13_hv_pmos w=0.6u l=0.4u  $ minimum inverter
XI4N    TRIP2   TRIPB2  VSS     VSS     sg13_hv_nmos w=0.3u l=0.45u $ minimum inverter

* ------------------------------------------------------------------------------
* Switches and hold capacitor
* ------------------------------------------------------------------------------
* Ssamp closed while TRIP is low, Scomp while TRIP is high
XSSN    VIN     TRIPB2  SAMP    VSS     sg13_hv_nmos w=0.6u l=0.45u $ scales with Csamp, so Ron Csamp stays near 2 ns
XSSP    VIN     TRIP2   SAMP    VDD     sg13_hv_pmos w=1.2u l=0.4u  $ twice the NMOS
XSCN    HOLD    TRIP1   SAMP    VSS     sg13_hv_nmos w=0.6u l=0.45u $ scales with Csamp
XSCP    HOLD    TRIPB1  SAMP    VDD     sg13_hv_pmos w=1.8u l=0.4u  $ centres the pedestal between 3.0 and 3.6 V

XCS     SAMP    VSS     cap_cmim w=16.3u l=16.3u                    $ Csamp, 400 fF, twice the loop gain of 200 fF

.ends sampler
