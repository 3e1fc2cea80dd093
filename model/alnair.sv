// ============================================================================
// alnair.sv   real-number model of the Alnair macro
// ============================================================================

`timescale 1ns / 1fs

module alnair_model (
    input  real        vctrl,
    input  logic       pd,
    input  logic [1:0] band,
    input  logic [7:0] p,
    input  logic [3:0] s,
    output logic       fvco,
    output logic       fpre,
    output logic       mc,
    output logic       fdiv,
    output logic       valid
);

    vco_model vco (
        .vctrl (vctrl),
        .pd    (pd),
        .band  (band),
        .fvco  (fvco)
    );

    prescaler_model prescaler (
        .fin   (fvco),
        .mc    (mc),
        .pd    (pd),
        .fpre  (fpre)
    );

    counters counters (
        .fpre  (fpre),
        .pd    (pd),
        .p     (p),
        .s     (s),
        .mc    (mc),
        .fdiv  (fdiv),
        .valid (valid)
    );

endmodule
