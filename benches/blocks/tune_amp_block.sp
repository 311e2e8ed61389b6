* tune_amp alone: open-loop gain with its Vprog load, output held at each Vprog level by a servo that acts only at DC
.param vdd=3.3

Vdd vdd 0 {vdd}

* bias lines as bias_gen makes them
Ibn vdd nbias 6.25u
XMN nbias nbias 0 0 sg13_hv_nmos w=5u l=8u ng=2
Ibp pbias 0 10u
XMP pbias pbias vdd vdd sg13_hv_pmos w=4.2u l=2u ng=1

* inn at vrefn, inp from the servo and the test signal
Vinn inn 0 1.15
Vlevel level 0 0.33
Bservo servo 0 v = 1.15 + v(level) - v(out)
Lservo servo inp 1e12
Cin inp acin 1e3
Vac acin 0 0 ac 1

Xamp vdd 0 inp inn out pbias nbias tune_amp

* Vprog load
* The gates are the Vprog input capacitance of four gm_cells, the replica and cmff, read from .ac of their
* schematics biased as in gm_cell's own testbench: 0.88 to 0.96 pF over the five corners and Vprog 0.17 to 0.65 V,
* rounded up. Then tune_sense's filter capacitor and the wire estimates on vprog (100 fF at the top level,
* 50 fF in tune_sense).
Cgates out 0 1p
XCF out 0 cap_cmim w=26u l=26u
XWV out 0 cparasitic c=150f

.control
foreach target 0.17 0.33 0.65
  alter vlevel dc = $target
  ac dec 20 1m 100meg
  let gain = db(v(out)/v(inp))
  meas ac gain_db find gain at=1m
  meas ac ugf when gain=0 fall=1
  let ugf_khz = ugf/1k
  print gain_db ugf_khz
end
.endc
.end
