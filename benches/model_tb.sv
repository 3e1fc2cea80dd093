// ============================================================================
// model_tb.sv   VCO model frequency at each band and VCTRL
// ============================================================================

`timescale 1ns / 1fs

module model_tb;

    localparam int  SETTLE_PERIODS = 20;
    localparam int  COUNT_PERIODS  = 2000;

    real        vctrl;
    logic       pd;
    logic [1:0] band;
    logic       fvco;

    vco_model vco (
        .vctrl (vctrl),
        .pd    (pd),
        .band  (band),
        .fvco  (fvco)
    );

    realtime first, last;

    initial begin
        pd    = 1'b1;
        vctrl = 0.0;
        band  = 2'd0;

        for (int code = 0; code < 4; code++) begin
            for (int k = 0; k < 5; k++) begin
                band  = code[1:0];
                vctrl = 0.2 * (k + 1);
                #1 pd = 1'b0;
                repeat (SETTLE_PERIODS) @(posedge fvco);
                first = $realtime;
                repeat (COUNT_PERIODS) @(posedge fvco);
                last = $realtime;
                $display("band %0d vctrl %.3f freq_hz %.9e", code, vctrl, COUNT_PERIODS / ((last - first) * 1e-9));
                pd = 1'b1;
            end
        end
        $finish;
    end

endmodule
