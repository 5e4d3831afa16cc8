// Trim search cosimulation wrapper

module trim_fsm_cosim (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

    // Bundle the ports as one vector each, because vlnggen reorders ports
    trim_fsm search (
        .clk  (inputs[0]),
        .rst_n(inputs[1]),
        .below(inputs[2]),
        .code (outputs[5:0]),
        .hold (outputs[6]),
        .done (outputs[7])
    );

endmodule
