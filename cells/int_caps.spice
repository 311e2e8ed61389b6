* int_caps: integrating capacitors of both integrators, each side in equal units, bottom plates on vss

.subckt int_caps n1p n1n outp outn vss

* The units are sized with every block drawn and extracted. The drawn transconductors and this array's wiring
* add about 1.7 % to the integrator nodes, so the units are smaller than the schematic filter's (54.5 um on
* n1, two 33.22 um on out), which keeps the mid-code cutoff (2.00 MHz at tt) and the peaking of that filter.

* first integrator, two 54.05 um units a side, about 4.39 pF each (4.46 pF at 54.5 um, scaled by area)
XC1PA n1p vss cap_cmim w=54.05u l=54.05u
XC1PB n1p vss cap_cmim w=54.05u l=54.05u
XC1NA n1n vss cap_cmim w=54.05u l=54.05u
XC1NB n1n vss cap_cmim w=54.05u l=54.05u

* second integrator, two 32.45 um units a side, about 1.58 pF each (1.66 pF at 33.22 um, scaled by area)
XC2PA outp vss cap_cmim w=32.45u l=32.45u
XC2PB outp vss cap_cmim w=32.45u l=32.45u
XC2NA outn vss cap_cmim w=32.45u l=32.45u
XC2NB outn vss cap_cmim w=32.45u l=32.45u

.ends int_caps
