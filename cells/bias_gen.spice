* bias_gen: unit gate lines from the 10 uA reference

.subckt bias_gen vdd vss ibias nbias pbias

* The pin's diode is kept apart from nbias, so that the source impedance of the reference does not sit on a line that
* reaches every cell.
XMN0 ibias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1 $ unit, 10 uA
XMN1 pbias ibias vss vss sg13_hv_nmos w=2u l=2u ng=1
XMP1 pbias pbias vdd vdd sg13_hv_pmos w=4.2u l=2u ng=1 $ PMOS unit, 9.5 uA per 4 um finger, which leaves each M8 1.10 times its sinks at ss_hot
XMP2 nbias pbias vdd vdd sg13_hv_pmos w=4.2u l=3.2u ng=1 $ 6.25 uA by a longer L, which keeps the sinks within 1 % over the corners; a narrower W put them 5 to 8 % high
XMN2 nbias nbias vss vss sg13_hv_nmos w=5u l=8u ng=2 $ two of the sinks' 2.5 um by 8 um fingers, so their ratio holds over temperature

* line decoupling
XCN nbias vss cap_cmim w=20u l=20u $ 0.6 pF against coupling from the cells' drains
XCP pbias vdd cap_cmim w=20u l=20u $ referred to vdd, so supply steps do not move the PMOS currents
.ends bias_gen
