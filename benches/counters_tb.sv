// ============================================================================
// counters_tb.sv   self-checking counter testbench and reset test
// ============================================================================

`timescale 1ns / 1fs

module counters_tb;

    localparam real SAMPLE_NS   = 0.5;
    localparam real SETTLE_NS   = 0.2;
    localparam int  CHECKED     = 2;
    localparam int  WAKE_EDGES  = 4;
    localparam int  MAX_PERIODS = 256;

    real        vctrl;
    int         band_code;
    logic       pd;
    logic [1:0] band;
    logic [7:0] p;
    logic [3:0] s;
    logic       fvco, fpre, mc, fdiv, valid;

    alnair_model dut (
        .vctrl (vctrl),
        .pd    (pd),
        .band  (band),
        .p     (p),
        .s     (s),
        .fvco  (fvco),
        .fpre  (fpre),
        .mc    (mc),
        .fdiv  (fdiv),
        .valid (valid)
    );

    int failures        = 0;
    int unknown_outputs = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------------------
    // Expected ratio
    // ------------------------------------------------------------------------

    typedef struct packed {
        int p;
        int s;
        bit valid;
    } ratio_t;

    function automatic ratio_t expect_ratio(input int p_code, input int s_code);
        ratio_t r;
        r.valid = (p_code >= 2) && (s_code < p_code);
        r.p     = (p_code < 2) ? 2 : p_code;
        r.s     = r.valid ? s_code : r.p;
        return r;
    endfunction

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    // Sampled on a fixed grid from the first PD assertion to the end, so a
    // stopped FPRE still gets samples.
    bit reset_seen = 0;

    initial begin
        wait (pd === 1'b1);
        reset_seen = 1;
        forever begin
            #(SAMPLE_NS);
            if ($isunknown(mc) || $isunknown(fdiv) || $isunknown(valid)) begin
                if (unknown_outputs == 0)
                    $display("UNKNOWN %0.3f ns: mc %b fdiv %b valid %b", $realtime, mc, fdiv, valid);
                unknown_outputs++;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Period monitor
    // ------------------------------------------------------------------------

    // VCO edges are counted per FPRE period, and FPRE periods per output
    // cycle, which starts at each FDIV rising edge. The FPRE edge is handled
    // before the FDIV edge that it causes, so the period that ends there
    // belongs to the cycle that ends there.
    int     vco_edges   = 0;
    int     fpre_edges  = 0;
    int     lengths[MAX_PERIODS];
    int     periods     = 0;
    int     cycle_edges = 0;
    int     high_periods;
    int     rise_edge;
    bit     armed       = 0;
    bit     valid_wrong = 0;
    ratio_t now_ratio, next_ratio;
    int     cycles      = 0;
    realtime cycle_start;

    int      counted_ratio = -1;
    realtime counted_ns;

    always @(posedge fvco) begin
        vco_edges++;
        cycle_edges++;
    end

    always @(posedge fpre) begin
        fpre_edges++;
        if (periods < MAX_PERIODS)
            lengths[periods] = vco_edges;
        periods++;
        vco_edges = 0;
    end

    always @(negedge fpre)
        if (armed && valid !== now_ratio.valid)
            valid_wrong = 1;

    always @(negedge fdiv)
        high_periods = fpre_edges - rise_edge;

    always @(posedge fdiv) begin
        if (armed)
            check_cycle();
        now_ratio   = next_ratio;
        armed       = 1;
        cycles++;
        rise_edge   = fpre_edges;
        periods     = 0;
        cycle_edges = 0;
        valid_wrong = 0;
        cycle_start = $realtime;
    end

    always @(posedge pd)
        armed = 0;

    task automatic check_cycle();
        int want;
        if (periods != now_ratio.p)
            fail($sformatf("P %0d S %0d: %0d FPRE periods in the output cycle", now_ratio.p,
                           now_ratio.s, periods));
        for (int j = 0; j < periods && j < MAX_PERIODS; j++) begin
            want = (j < now_ratio.s) ? 16 : 15;
            if (lengths[j] != want)
                fail($sformatf("P %0d S %0d: FPRE period %0d is %0d VCO periods, not %0d",
                               now_ratio.p, now_ratio.s, j, lengths[j], want));
        end
        want = 15 * now_ratio.p + now_ratio.s;
        if (cycle_edges != want)
            fail($sformatf("P %0d S %0d: output period is %0d VCO periods, not %0d",
                           now_ratio.p, now_ratio.s, cycle_edges, want));
        if (high_periods != (now_ratio.p + 1) / 2)
            fail($sformatf("P %0d S %0d: FDIV high for %0d FPRE periods", now_ratio.p,
                           now_ratio.s, high_periods));
        if (valid_wrong)
            fail($sformatf("P %0d S %0d: VALID is not %0b through the cycle", now_ratio.p,
                           now_ratio.s, now_ratio.valid));
        if (now_ratio.p == 78 && now_ratio.s == 1 && now_ratio.valid) begin
            counted_ratio = cycle_edges;
            counted_ns    = $realtime - cycle_start;
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // P and S change just after an FDIV rising edge, as from a register
    // clocked by FDIV. The cycle then running keeps the old ratio, and the
    // next CHECKED cycles are judged on the new one.
    task automatic set_ratio(input int p_code, input int s_code);
        @(posedge fdiv);
        #(SETTLE_NS);
        p          = p_code;
        s          = s_code;
        next_ratio = expect_ratio(p_code, s_code);
        repeat (CHECKED + 1) @(posedge fdiv);
    endtask

    task automatic expect_reset(input string when);
        if (fpre !== 1'b0 || mc !== 1'b0 || fdiv !== 1'b0 || valid !== 1'b0)
            fail($sformatf("%s: fpre %b mc %b fdiv %b valid %b", when, fpre, mc, fdiv, valid));
    endtask

    // PD is released and the first output cycle must start within
    // WAKE_EDGES FPRE edges
    task automatic release_reset();
        int start;
        pd    = 1'b0;
        start = fpre_edges;
        @(posedge fdiv);
        if (fpre_edges - start > WAKE_EDGES)
            fail($sformatf("first FDIV edge %0d FPRE edges after PD release", fpre_edges - start));
    endtask

    int p_code, s_code;

    initial begin
        if (!$value$plusargs("vctrl=%f", vctrl))
            vctrl = 0.6;
        if (!$value$plusargs("band=%d", band_code))
            band_code = 2;
        band = band_code[1:0];

        // reset with the macro's own ratio
        pd         = 1'b1;
        p          = 8'd4;
        s          = 4'd3;
        next_ratio = expect_ratio(4, 3);
        #1;
        expect_reset("PD asserted");
        #20;
        expect_reset("PD held");
        release_reset();
        repeat (CHECKED) @(posedge fdiv);

        // named cases, each entered at a cycle end from the one before
        set_ratio(2, 0);
        set_ratio(2, 1);
        set_ratio(3, 2);
        set_ratio(78, 1);
        set_ratio(255, 0);
        set_ratio(2, 1);
        set_ratio(255, 15);
        set_ratio(16, 15);
        set_ratio(16, 0);
        set_ratio(17, 15);

        // invalid requests divide by 16 max(P, 2)
        set_ratio(0, 0);
        set_ratio(1, 0);
        set_ratio(78, 1);
        set_ratio(0, 15);
        set_ratio(1, 1);
        set_ratio(2, 2);
        set_ratio(15, 15);
        set_ratio(3, 15);
        set_ratio(255, 15);

        // every S at every P up to 20
        for (p_code = 0; p_code <= 20; p_code++)
            for (s_code = 0; s_code < 16; s_code++)
                set_ratio(p_code, s_code);

        // PD again in the middle of a cycle
        set_ratio(78, 1);
        repeat (20) @(posedge fpre);
        #(SETTLE_NS);
        pd = 1'b1;
        #1;
        expect_reset("PD asserted while running");
        #20;
        next_ratio = expect_ratio(78, 1);
        release_reset();
        repeat (CHECKED) @(posedge fdiv);

        if (cycles < 400)
            fail($sformatf("only %0d output cycles ran", cycles));
        if (counted_ratio < 0)
            fail("no output cycle was counted at P 78 S 1");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (counted_ratio > 0) begin
            $display("ratio = %0d", counted_ratio);
            $display("f_vco_ghz = %.6f", counted_ratio / counted_ns);
            $display("f_div_mhz = %.6f", 1e3 / counted_ns);
        end
        $display("counters_tb done");
        $finish;
    end

endmodule
