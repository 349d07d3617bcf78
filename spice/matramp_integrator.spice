.subckt matramp_integrator CORE VG NBIAS NCAS PBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST STOP VDD VSS
xsink sink NBIAS NCAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS matramp_sink
xstop sink sum dump dump VG STOP PBIAS VDD VSS matramp_stop_switch

* the open reset switch parks its middle node on the follower, not on vg,
* so that its release kick never reaches the vg filter
xreset sum CORE dump RST VDD VSS matramp_reset_switch
xcap sum CORE matramp_cap
xsumcap sum VSS matramp_sum_cap
xopamp VG sum CORE PBIAS VDD VSS matramp_opamp

* estimated wire loads
cw_sink sink VSS 10f
cw_sum sum VSS 15f
cw_core CORE VSS 40f
cw_vg VG VSS 20f
cw_dump dump VSS 10f
.ends matramp_integrator
