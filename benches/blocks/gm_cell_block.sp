* gm_cell alone: M1's VDS against an ideal Vprog, outputs held at 1.65 V
.param vdd=3.3 vprog=0.33

Vdd vdd 0 {vdd}
Vprog vprog 0 {vprog}

* bias lines as bias_gen makes them
Ibn vdd nbias 6.25u
XMN nbias nbias 0 0 sg13_hv_nmos w=5u l=8u ng=2
Ibp pbias 0 10u
XMP pbias pbias vdd vdd sg13_hv_pmos w=4.2u l=2u ng=1

* loads at about their share of the cell current
Vpcm pcm 0 {vdd-1.3}
Vcmfb vcmfb 0 {vdd-1.3}

Vop outp 0 1.65
Von outn 0 1.65
Vip inp 0 1.65
Vin inn 0 1.65
Xcell vdd 0 inp inn outp outn vprog pcm vcmfb nbias pbias gm_cell

.control
foreach level 0.17 0.33 0.65
  alter vprog dc = $level
  op
  let vds_error_pct = 100*(v(xcell.da)-v(vprog))/v(vprog)
  print vds_error_pct
  let vds_error_pct = 100*(v(xcell.db)-v(vprog))/v(vprog)
  print vds_error_pct
end
.endc
.end
