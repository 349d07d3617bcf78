`timescale 1ns/1ns

// ngspice's d_cosim maps its first pin to the most significant bit of each vector
module matramp_ctrl_cosim (
    input  wire [11:0] inputs,
    output wire [20:0] outputs
);

    matramp_ctrl ctrl (
        .CLK       (inputs[11]),
        .RST_N     (inputs[10]),
        .RUN       (inputs[9]),
        .RECAL     (inputs[8]),
        .TRIM_IN   (inputs[7:2]),
        .TRIM_LOAD (inputs[1]),
        .CMP       (inputs[0]),
        .TRIM      (outputs[20:15]),
        .RESET     (outputs[14]),
        .STOP      (outputs[13]),
        .TAPSEL    (outputs[12]),
        .CMPEN     (outputs[11]),
        .RAMP_VALID(outputs[10]),
        .CAL_DONE  (outputs[9]),
        .CAL_FAULT (outputs[8]),
        .COUNT     (outputs[7:0])
    );

endmodule
