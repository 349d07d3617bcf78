.subckt matramp_analog OUT VREF IBIAS CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST STOP TAPSEL CMPEN CMP VDD VSS
* ngspice draws mismatch in this order, and the model's block benches repeat
* its head (ladder, comparator, bias, then the integrator's sink) so that they
* get the same draws as the block
xladder VREF TAPSEL cref vg VDD VSS matramp_ladder
xcomparator core cref CLK CMPEN CMP VDD VSS matramp_comparator
xbias IBIAS nbias ncas pbias VDD VSS matramp_bias
xintegrator core vg nbias ncas pbias TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST STOP VDD VSS matramp_integrator
xoutput core OUT VSS matramp_output

* estimated wire loads: bias lines run across the block
cw_nbias nbias VSS 60f
cw_ncas ncas VSS 40f
cw_pbias pbias VSS 60f
cw_vg vg VSS 40f
cw_cref cref VSS 20f
cw_core core VSS 30f
cw_out OUT VSS 30f
.ends matramp_analog
