.subckt matramp_integrator OUT VG NBIAS NCAS PBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST STOP VDD VSS
xsink sink NBIAS NCAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS matramp_sink
xstop sink sum VG STOP PBIAS VDD VSS matramp_stop_switch
xreset sum OUT VG RST VDD VSS matramp_reset_switch
xcap sum OUT matramp_cap
xopamp VG sum OUT PBIAS VDD VSS matramp_opamp

* estimated wire loads
cw_sink sink VSS 10f
cw_sum sum VSS 15f
cw_out OUT VSS 40f
cw_vg VG VSS 20f
.ends matramp_integrator
