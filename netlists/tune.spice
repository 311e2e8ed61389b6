* tune: constant-Gm tuning loop
* The amplifier's output (vdrive) and the Vprog net are separate ports, so that the loop can be opened
* for a return-ratio measurement one level up.

.subckt tune vdd vss vrefp vrefn trim0 trim1 trim2 trim3 trim4 vcm vdrive vprog nbias pbias
Xdac vdd vss vrefp vrefn trim0 trim1 trim2 trim3 trim4 vtp vtn vcm trim_dac
Xreplica vdd vss vtp vtn ib s vprog nbias pbias gm_replica
Xsense vdd vss vrefp s ib vprog nbias tune_sense
Xamp vdd vss s vrefn vdrive pbias nbias tune_amp

* wire loads
XWS s vss cparasitic c=30f
XWP vprog vss cparasitic c=50f
XWTP vtp vss cparasitic c=20f
XWTN vtn vss cparasitic c=20f
XWT0 trim0 vss cparasitic c=15f
XWT1 trim1 vss cparasitic c=15f
XWT2 trim2 vss cparasitic c=15f
XWT3 trim3 vss cparasitic c=15f
XWT4 trim4 vss cparasitic c=15f
.ends tune
