* cmff alone: its DDA tail current against 0.4 ICM of a lone M1 at vcm and VDS = Vprog
.param vdd=3.3 vprog=0.33

Vdd vdd 0 {vdd}
Vcm vcm 0 1.65
Vprog vprog 0 {vprog}

* bias lines as bias_gen makes them
Ibn vdd nbias 6.25u
XMN nbias nbias 0 0 sg13_hv_nmos w=5u l=8u ng=2
Ibp pbias 0 10u
XMP pbias pbias vdd vdd sg13_hv_pmos w=4.2u l=2u ng=1

Xcmff vdd 0 vcm vprog pcm ncm nbias pbias cmff

* a DDA tail copy on ncm, its drain where a DDA holds it
XMT tail ncm 0 0 sg13_hv_nmos w=36u l=2u ng=18
Vtail td 0 0.6
Vtm td tail 0

* a gm_cell side's M1 with its drain held at Vprog
Vm1 vprog d1 0
XM1 d1 vcm 0 0 sg13_hv_nmos w=12.8u l=7.5u ng=8

.control
foreach level 0.17 0.33 0.65
  alter vprog dc = $level
  op
  let tail_ratio = i(vtm)/(0.4*i(vm1))
  print tail_ratio
end
.endc
.end
