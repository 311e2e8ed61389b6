* cmfb_dda: differential-difference common-mode feedback for one output pair
* The lag capacitor hangs on vlag outside the cell, one for each instance in wheeltrim_core.

.subckt cmfb_dda vdd vss inp inn vcm vcmfb ncm vlag

* Each pair compares one output with vcm. Their vcm-side currents add in the diode, so the
* differential swing cancels and only the common mode moves vcmfb, even where a pair is fully steered.
* W/L 10 as before, for the linear range at a full-scale output (+-0.2 V a side), at 40 um2 for offset.
* A W/L of 20 to 80 gave more gain, but the pairs steered fully at the tone's peaks and THD rose by 10 dB.
XMA sum inp ta vss sg13_hv_nmos w=20u l=2u ng=4
XMB vcmfb vcm ta vss sg13_hv_nmos w=20u l=2u ng=4
XMC sum inn tb vss sg13_hv_nmos w=20u l=2u ng=4
XMD vcmfb vcm tb vss sg13_hv_nmos w=20u l=2u ng=4

* tails, nine units of the ncm diode each (cmff's MND), so a tail carries 0.4 ICM
XMTA ta ncm vss vss sg13_hv_nmos w=36u l=2u ng=18 $ 72 um2, the tail mirror's VT error a third of one unit's
XMTB tb ncm vss vss sg13_hv_nmos w=36u l=2u ng=18

* output diode, mirrored 1.5 times into each M4, which then carries 0.6 ICM at balance
XMP vcmfb vcmfb vdd vdd sg13_hv_pmos w=8.4u l=2.8u ng=6
XMS sum sum vdd vdd sg13_hv_pmos w=8.4u l=2.8u ng=6 $ dummy diode, so that both halves of each pair see the same VDS

* lag on the M4 line, with its capacitor from vlag to vdd
* Above the R-C corner the shunt lowers the line's impedance, which pulls the crossover back to where the loop
* lags least and lifts the pole of the M4 gates. The DC gain stays that of the diode.
XRL vcmfb vlag vss rppd w=1u l=126u b=0 $ 33 kOhm; 16.7 kOhm with 6.4 pF put the lag too near the crossover
.ends cmfb_dda
