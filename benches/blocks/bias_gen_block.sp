* bias_gen alone: each line's current into a unit load against the line that the cell testbenches assume
.param vdd=3.3

Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Xbias vdd 0 ibias nbias pbias bias_gen

* ideal lines: 6.25 uA into two sink fingers, and the 10 uA input into a PMOS unit
Inref vdd nref 6.25u
XMNref nref nref 0 0 sg13_hv_nmos w=5u l=8u ng=2
Ipref pref 0 10u
XMPref pref pref vdd vdd sg13_hv_pmos w=4.2u l=2u ng=1

* a sink finger and an M8 finger on each line, drains where the cells hold them
XLN dn nbias 0 0 sg13_hv_nmos w=2.5u l=8u ng=1
Vdn dn 0 1.2
XLNref dnref nref 0 0 sg13_hv_nmos w=2.5u l=8u ng=1
Vdnref dnref 0 1.2
XLP dp pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=1
Vdp dp 0 1.4
XLPref dpref pref vdd vdd sg13_hv_pmos w=4u l=2u ng=1
Vdpref dpref 0 1.4

.control
op
let line_ratio = i(vdn)/i(vdnref)
print line_ratio
let line_ratio = i(vdp)/i(vdpref)
print line_ratio
.endc
.end
