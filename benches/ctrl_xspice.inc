* matramp_ctrl for transistor benches: Icarus through XSPICE d_cosim

* $ROOT is the project's root, written into the deck before ngspice reads it
* (signoff does this for every bench). ngspice lowercases model strings, so the
* root path must have no capitals. The bridges take their levels from the
* parameter vdd, not from the VDD pin.

.subckt matramp_ctrl CLK RST_N RUN RECAL TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ TRIM_LOAD CMP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RESET STOP TAPSEL CMPEN RAMP_VALID
+ CAL_DONE CAL_FAULT COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 VDD VSS

.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/matramp_ctrl_cosim.vvp"]
+ delay=1n
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=2n t_fall=2n

ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(RUN VSS) %vd(RECAL VSS)
+ %vd(TRIM_IN5 VSS) %vd(TRIM_IN4 VSS) %vd(TRIM_IN3 VSS) %vd(TRIM_IN2 VSS) %vd(TRIM_IN1 VSS)
+ %vd(TRIM_IN0 VSS) %vd(TRIM_LOAD VSS) %vd(CMP VSS)]
+ [d_clk d_rst_n d_run d_recal d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_load d_cmp] ctrl_in

acosim [d_clk d_rst_n d_run d_recal d_in5 d_in4 d_in3 d_in2 d_in1 d_in0 d_load d_cmp]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_reset d_stop d_tapsel d_cmpen
+ d_valid d_done d_fault d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ ctrl_logic

aout [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_reset d_stop d_tapsel d_cmpen
+ d_valid d_done d_fault d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RESET STOP TAPSEL CMPEN
+ RAMP_VALID CAL_DONE CAL_FAULT COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0]
+ ctrl_out

.ends
