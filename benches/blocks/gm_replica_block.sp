* gm_replica alone: M1's VDS against an ideal Vprog, drains held where the tuning loop holds them
.param vdd=3.3 vprog=0.33

Vdd vdd 0 {vdd}
Vprog vprog 0 {vprog}

* bias lines as bias_gen makes them
Ibn vdd nbias 6.25u
XMN nbias nbias 0 0 sg13_hv_nmos w=5u l=8u ng=2
Ibp pbias 0 10u
XMP pbias pbias vdd vdd sg13_hv_pmos w=4.2u l=2u ng=1

* outn on s at vrefn, outp near the gate of tune_sense's mirror diode (an estimate)
Von outn 0 1.15
Vop outp 0 {vdd-1.25}
Vip inp 0 1.65
Vin inn 0 1.65
Xreplica vdd 0 inp inn outp outn vprog nbias pbias gm_replica

.control
foreach level 0.17 0.33 0.65
  alter vprog dc = $level
  op
  let vds_error_pct = 100*(v(xreplica.da)-v(vprog))/v(vprog)
  print vds_error_pct
  let vds_error_pct = 100*(v(xreplica.db)-v(vprog))/v(vprog)
  print vds_error_pct
end
.endc
.end
