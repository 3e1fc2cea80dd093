// ============================================================================
// prescaler.sv   15/16 dual-modulus prescaler model
// ============================================================================

`timescale 1ns / 1fs

module prescaler_model (
    input  logic fin,
    input  logic mc,
    input  logic pd,
    output logic fpre
);

    localparam int HIGH_PERIODS = 8;

    // count is the number of input periods since the last FPRE rising edge
    int         count;
    logic [4:0] length;

    // MC is read at the FIN edge that starts a period, before the counters
    // see that FPRE edge, so a value set after FPRE edge n first sets the
    // length of period n + 1. An unknown MC makes FPRE unknown until reset.
    always @(posedge fin or posedge pd) begin
        if (pd) begin
            count  <= HIGH_PERIODS;
            length <= 5'd16;
            fpre   <= 1'b0;
        end else if ($isunknown(fpre) || $isunknown(length)) begin
            fpre   <= 1'bx;
        end else if (count == length - 5'd1) begin
            count  <= 0;
            length <= $isunknown(mc) ? 5'bx : (mc ? 5'd15 : 5'd16);
            fpre   <= $isunknown(mc) ? 1'bx : 1'b1;
        end else begin
            count  <= count + 1;
            fpre   <= (count + 1 < HIGH_PERIODS);
        end
    end

endmodule
