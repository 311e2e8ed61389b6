* wheeltrim ac response and offset at mid-code
.include fixture.sp
Xdut vdd 0 inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4 wheeltrim

* copies of the DDAs' output diodes, driven from a buffer so that they do not load the lines
Ediode1 copy1 0 xdut.cm1 0 1
Vdiode1 copy1 drain1 0
Xdiode1 drain1 copy1 vdd vdd sg13_hv_pmos w=8.4u l=2.8u ng=6
Ediode2 copy2 0 xdut.cm2 0 1
Vdiode2 copy2 drain2 0
Xdiode2 drain2 copy2 vdd vdd sg13_hv_pmos w=8.4u l=2.8u ng=6

.control
op
let offset_mv = 1000*(v(outp)-v(outn))
let vprog_v = v(xdut.vprog)
print offset_mv vprog_v

ac dec 40 1e3 1e8
let h = db(v(outp)-v(outn))
meas ac gain_1k find h at=1e3
let edge = gain_1k-3
meas ac f3db when h=edge
meas ac gain_peak max h
let cutoff_mhz = f3db/1e6
let peaking_db = gain_peak-gain_1k
print cutoff_mhz peaking_db

* supply ripple into the differential output, the inputs quiet
alter vip acmag=0
alter vin acmag=0
alter vdd acmag=1
ac dec 20 1e4 1e7
let ripple = db(v(outp)-v(outn))
meas ac ripple_worst max ripple
let ripple_diff_db = ripple_worst
print ripple_diff_db
alter vdd acmag=0
alter vip acmag=0.5
alter vin acmag=-0.5

* The DDA steers at most both tails (0.4 ICM each) into its diode, which M4 mirrors 1.5 times, so M4 spans
* 0 to 1.2 ICM. The row takes a fixed 66.7 uA for that span, 1.2 ICM at ICM = 56 uA.
* M4 and the DDA's diode are drawn, so the diode's current is read from a copy of it in this deck, on the
* same gate line with its drain held at the line, times the 1.5 mirror ratio. The copy draws its own mismatch.

* input common mode 50 mV high
alterparam cmshift=0.05
reset
op
let cm_shift_error_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
print cm_shift_error_mv
let cm_shift_error_mv = 1000*((v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2-v(vcm))
print cm_shift_error_mv
let m4_share_pct = 100*abs(1.5*i(vdiode1))/66.7e-6
print m4_share_pct
let m4_share_pct = 100*abs(1.5*i(vdiode2))/66.7e-6
print m4_share_pct

* input common mode 50 mV low
alterparam cmshift=-0.05
reset
op
let cm_shift_error_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
print cm_shift_error_mv
let cm_shift_error_mv = 1000*((v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2-v(vcm))
print cm_shift_error_mv
let m4_share_pct = 100*abs(1.5*i(vdiode1))/66.7e-6
print m4_share_pct
let m4_share_pct = 100*abs(1.5*i(vdiode2))/66.7e-6
print m4_share_pct
.endc
.end
