// ============================================================================
// vco.sv   real-number model of the band-switched LC VCO
// ============================================================================

`timescale 1ns / 1fs

`ifndef VCO_PARAMS
`define VCO_PARAMS "tt.svh"
`endif

module vco_model (
    input  real        vctrl,
    input  logic       pd,
    input  logic [1:0] band,
    output logic       fvco
);

    `include `VCO_PARAMS

    // ------------------------------------------------------------------------
    // Tuning curve
    // ------------------------------------------------------------------------

    // Each band tunes at its gain between two edges SPAN_V apart. The upper
    // edge is the knee, where the varactors leave inversion. The edges are
    // thermal, EDGE_SLOPE kT/q wide, and outside them RESIDUAL times the gain
    // is left from the depletion and junction capacitance.
    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    localparam real WIDTH = EDGE_SLOPE * BOLTZMANN_OVER_Q * (TEMP_C + 273.15);

    function automatic real softplus(input real x);
        return (x > 0.0) ? x + $ln(1.0 + $exp(-x)) : $ln(1.0 + $exp(x));
    endfunction

    function automatic real frequency_hz(input real v, input logic [1:0] code);
        real top, gain, knee;
        case (code)
            2'd0:    begin top = TOP_HZ_0; gain = GAIN_HZ_PER_V_0; knee = KNEE_V_0; end
            2'd1:    begin top = TOP_HZ_1; gain = GAIN_HZ_PER_V_1; knee = KNEE_V_1; end
            2'd2:    begin top = TOP_HZ_2; gain = GAIN_HZ_PER_V_2; knee = KNEE_V_2; end
            default: begin top = TOP_HZ_3; gain = GAIN_HZ_PER_V_3; knee = KNEE_V_3; end
        endcase
        return top + gain * (RESIDUAL * (v - knee)
                             - WIDTH * softplus((knee - v) / WIDTH)
                             + WIDTH * softplus((knee - SPAN_V - v) / WIDTH));
    endfunction

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------

    // Edges are placed on an absolute time line, so the 1 fs rounding of each
    // delay does not add up over a long run.
    logic    phase = 1'b0;
    realtime edge_ns;
    real     frequency;

    always begin
        phase = 1'b0;
        wait (pd === 1'b0);
        edge_ns = $realtime;
        while (pd === 1'b0) begin
            frequency = frequency_hz(vctrl, band);
            if (!(frequency > 0.0))
                $fatal(1, "vco_model: frequency %g Hz at VCTRL %g V, BAND %b", frequency, vctrl, band);
            edge_ns = edge_ns + 0.5e9 / frequency;
            #(edge_ns - $realtime);
            if (pd === 1'b0)
                phase = ~phase;
        end
    end

    // an unknown PD or BAND gives an unknown clock
    assign fvco = (pd === 1'b1) ? 1'b0
                : (pd === 1'b0 && !$isunknown(band)) ? phase
                : 1'bx;

endmodule
