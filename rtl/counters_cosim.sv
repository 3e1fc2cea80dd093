// ============================================================================
// counters_cosim.sv   counters with vector ports for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// vlnggen orders ports by its own rules, so the simulator sees one input
// vector and one output vector
module counters_cosim (
    input  logic [13:0] inputs,
    output logic [2:0]  outputs
);

    counters #(.MC_LATENCY(1)) counters (
        .fpre  (inputs[0]),
        .pd    (inputs[1]),
        .p     (inputs[9:2]),
        .s     (inputs[13:10]),
        .mc    (outputs[0]),
        .fdiv  (outputs[1]),
        .valid (outputs[2])
    );

endmodule
