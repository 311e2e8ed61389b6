* cmfb_dda alone: common-mode transconductance from the pair it senses into the four M4 it drives
.param vdd=3.3

Vdd vdd 0 {vdd}
Vcm vcm 0 1.65

* the ncm line, cmff's nine-unit diode at 0.4 ICM (ICM about 56 uA)
Incm vdd ncm 22.4u
XMND ncm ncm 0 0 sg13_hv_nmos w=36u l=2u ng=18

* both outputs of the pair at one common mode, the larger lag capacitor on vlag
Vin in 0 1.65
Xdda vdd 0 in in vcm vcmfb ncm vlag cmfb_dda
XCL vlag vdd cap_cmim w=80u l=80u

* M4A and M4B of the two cells on the pair, drains held at vcm
Vd4 d4 vcm 0
XM4A d4 vcmfb vdd vdd sg13_hv_pmos w=12.6u l=2.8u ng=9
XM4B d4 vcmfb vdd vdd sg13_hv_pmos w=12.6u l=2.8u ng=9
XM4C d4 vcmfb vdd vdd sg13_hv_pmos w=12.6u l=2.8u ng=9
XM4D d4 vcmfb vdd vdd sg13_hv_pmos w=12.6u l=2.8u ng=9

* common mode 5 mV each side of vcm
.control
alter vin dc = 1.645
op
let low = i(vd4)
set low = "$&low"
alter vin dc = 1.655
op
let cm_gm_us = 1e6*abs(i(vd4)-$low)/0.01
print cm_gm_us
.endc
.end
