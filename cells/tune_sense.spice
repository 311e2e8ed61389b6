* tune_sense: reference resistor, cascoded replica mirror and Vprog filter of the tuning loop

.subckt tune_sense vdd vss vrefp s ib vprog nbias

* reference current Vref/R into s, which the loop holds at vrefn
* Eight bars in series, as drawn. Every bar has its own end contacts, so the bars are 47.77 um long, which
* gives the 98.7 kOhm at tt of the single 384 um bar that set the mid-code cutoff near 2.0 MHz.
XR1 s r1 vss rppd w=1u l=47.77u b=0
XR2 r1 r2 vss rppd w=1u l=47.77u b=0
XR3 r2 r3 vss rppd w=1u l=47.77u b=0
XR4 r3 r4 vss rppd w=1u l=47.77u b=0
XR5 r4 r5 vss rppd w=1u l=47.77u b=0
XR6 r5 r6 vss rppd w=1u l=47.77u b=0
XR7 r6 r7 vss rppd w=1u l=47.77u b=0
XR8 r7 vrefp vss rppd w=1u l=47.77u b=0

* wide-swing cascoded mirror of the replica's low-side current into s
* The cascode keeps the mirror's error from following VDD, which the trimmed cutoff would otherwise see.
* Two fingers each, so that each pair sits in common centroid over two rows.
XMD1 g1 ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2 $ PMOS unit at about 9 uA, 0.4 V of overdrive
XMD2 ib pcas g1 vdd sg13_hv_pmos w=4u l=2u ng=2
XMO1 g2 ib vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XMO2 s pcas g2 vdd sg13_hv_pmos w=4u l=2u ng=2
XMB pcas pcas vdd vdd sg13_hv_pmos w=1u l=12u ng=1 $ one overdrive below the mirror's gate at 3.1 uA
XMBN pcas nbias vss vss sg13_hv_nmos w=2.5u l=8u ng=1 $ 3.125 uA, one sink finger, enough for a gate line

* Vprog filter
XCF vprog vss cap_cmim w=26u l=26u $ 1 pF beside the M6 gates

.ends tune_sense
