// ============================================================================
// counters.sv   P and S counters for the 15/16 prescaler
// ============================================================================

`timescale 1ns / 1ps

module counters #(
    parameter int MC_LATENCY = 1
) (
    input  logic       fpre,
    input  logic       pd,
    input  logic [7:0] p,
    input  logic [3:0] s,
    output logic       mc,
    output logic       fdiv,
    output logic       valid
);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    // PD resets at once; the release waits for two FPRE edges because the
    // prescaler holds FPRE low while PD is high.
    logic reset_meta, reset_sync;

    always_ff @(posedge fpre or posedge pd) begin
        if (pd) begin
            reset_meta <= 1'b1;
            reset_sync <= 1'b1;
        end else begin
            reset_meta <= 1'b0;
            reset_sync <= reset_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Ratio inputs
    // ------------------------------------------------------------------------

    logic       ratio_ok;
    logic [7:0] p_taken, s_taken;

    assign ratio_ok = (p >= 8'd2) && ({4'd0, s} < p);

    // an invalid request divides by 16 max(P, 2): every period is a 16
    always_comb begin
        p_taken = (p < 8'd2) ? 8'd2 : p;
        s_taken = ratio_ok ? {4'd0, s} : p_taken;
    end

    // ------------------------------------------------------------------------
    // Look-ahead counter
    // ------------------------------------------------------------------------

    // ahead indexes the FPRE period that the MC flip-flop now governs, which
    // lies MC_LATENCY periods after the one that starts at this edge. P and S
    // are taken when ahead enters a new output cycle.
    logic [7:0] ahead, p_ahead, s_ahead;
    logic       valid_ahead;
    logic [7:0] ahead_next, p_next, s_next;
    logic       valid_next, wrap;

    assign wrap = (ahead == p_ahead - 8'd1);

    always_comb begin
        if (wrap) begin
            ahead_next = 8'd0;
            p_next     = p_taken;
            s_next     = s_taken;
            valid_next = ratio_ok;
        end else begin
            ahead_next = ahead + 8'd1;
            p_next     = p_ahead;
            s_next     = s_ahead;
            valid_next = valid_ahead;
        end
    end

    // FDIV is high for the first ceil(P/2) periods of each output cycle; its
    // pipeline brings the look-ahead index back to the period now starting
    logic first_half_next;
    assign first_half_next = ({1'b0, ahead_next} < ({1'b0, p_next} + 9'd1) >> 1);

    logic [MC_LATENCY+1:1] first_half_pipe, valid_pipe;

    always_ff @(posedge fpre or posedge pd) begin
        if (pd) begin
            ahead           <= 8'd0;
            p_ahead         <= 8'd1;
            s_ahead         <= 8'd0;
            valid_ahead     <= 1'b0;
            mc              <= 1'b0;
            first_half_pipe <= '0;
            valid_pipe      <= '0;
        end else if (reset_sync) begin
            ahead           <= 8'd0;
            p_ahead         <= 8'd1;
            s_ahead         <= 8'd0;
            valid_ahead     <= 1'b0;
            mc              <= 1'b0;
            first_half_pipe <= '0;
            valid_pipe      <= '0;
        end else begin
            ahead           <= ahead_next;
            p_ahead         <= p_next;
            s_ahead         <= s_next;
            valid_ahead     <= valid_next;
            mc              <= (ahead_next >= s_next);
            first_half_pipe[1] <= first_half_next;
            valid_pipe[1]      <= valid_next;
            for (int k = 2; k <= MC_LATENCY + 1; k++) begin
                first_half_pipe[k] <= first_half_pipe[k-1];
                valid_pipe[k]      <= valid_pipe[k-1];
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign fdiv  = first_half_pipe[MC_LATENCY+1];
    assign valid = valid_pipe[MC_LATENCY+1];

endmodule
