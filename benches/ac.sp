* wheeltrim ac response and offset at mid-code
.include fixture.sp
Xdut vdd 0 inp inn outp outn vrefp vrefn vcm ibias trim0 trim1 trim2 trim3 trim4 wheeltrim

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

* The DDA steers at most both tails (0.4 ICM each) into its diode, which M4 mirrors 1.5 times, so M4 spans
* 0 to 1.2 ICM. The row takes a fixed 66.7 uA for that span, 1.2 ICM at ICM = 56 uA.
* M4 is inside the drawn cell, so its current is read as the DDA diode's current times the 1.5 mirror ratio.

* input common mode 50 mV high
alterparam cmshift=0.05
reset
op
let cm_shift_error_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
print cm_shift_error_mv
let cm_shift_error_mv = 1000*((v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2-v(vcm))
print cm_shift_error_mv
let m4_share_pct = 100*abs(1.5*@n.xdut.xcore.xcmfb1.xmp.nsg13_hv_pmos[ids])/66.7e-6
print m4_share_pct
let m4_share_pct = 100*abs(1.5*@n.xdut.xcore.xcmfb2.xmp.nsg13_hv_pmos[ids])/66.7e-6
print m4_share_pct

* input common mode 50 mV low
alterparam cmshift=-0.05
reset
op
let cm_shift_error_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
print cm_shift_error_mv
let cm_shift_error_mv = 1000*((v(xdut.xcore.n1p)+v(xdut.xcore.n1n))/2-v(vcm))
print cm_shift_error_mv
let m4_share_pct = 100*abs(1.5*@n.xdut.xcore.xcmfb1.xmp.nsg13_hv_pmos[ids])/66.7e-6
print m4_share_pct
let m4_share_pct = 100*abs(1.5*@n.xdut.xcore.xcmfb2.xmp.nsg13_hv_pmos[ids])/66.7e-6
print m4_share_pct
.endc
.end
