* int_caps: integrating capacitors of both integrators, each side in equal units, bottom plates on vss

.subckt int_caps n1p n1n outp outn vss

* first integrator, two 4.46 pF units a side
XC1PA n1p vss cap_cmim w=54.5u l=54.5u
XC1PB n1p vss cap_cmim w=54.5u l=54.5u
XC1NA n1n vss cap_cmim w=54.5u l=54.5u
XC1NB n1n vss cap_cmim w=54.5u l=54.5u

* second integrator, two units a side in place of one 47 um unit
* 33.22 um squares: the kit's area and perimeter terms give 3.3213 pF a side against 3.3210 pF before
XC2PA outp vss cap_cmim w=33.22u l=33.22u
XC2PB outp vss cap_cmim w=33.22u l=33.22u
XC2NA outn vss cap_cmim w=33.22u l=33.22u
XC2NB outn vss cap_cmim w=33.22u l=33.22u

.ends int_caps
