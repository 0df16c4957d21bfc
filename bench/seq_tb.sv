// -----------------------------------------------------------------------------
// seq_tb.sv   self-checking bench of pq_seq with pq_model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD      = 31.25;    // 32 MHz bench clock
    localparam real ENVELOPE_DB = 0.5;      // specification, envelope at READY
    localparam real TOLERANCE   = 0.001;    // ns, step times
    localparam int  SEED        = 7331;

    logic       clk             = 1'b0;
    logic       rst_n           = 1'b1;
    logic       en              = 1'b0;
    logic       half            = 1'b0;
    logic       clock_running   = 1'b1;
    logic       bias_en;
    logic       drv_en;
    logic       pa_en;
    logic       fast;
    logic       ready;
    logic       half_en;

    real        vdd             = 1.2;
    real        in_amplitude    = 0.894;    // full drive, 0 dBm available
    real        out_amplitude;
    real        idd;

    int         failures        = 0;
    int         unknown_outputs = 0;
    int         seed            = SEED;

    real        last_edge       = -1.0;
    real        bias_rise       = -1.0;
    real        drv_rise        = -1.0;
    real        pa_rise         = -1.0;
    real        fast_rise       = -1.0;
    real        fast_fall       = -1.0;
    real        ready_rise      = -1.0;
    real        ready_amplitude;
    int         gated_edges     = 0;
    logic [2:0] stages_before;
    logic [2:0] stages_moved;
    logic       half_at_edge    = 1'b0;
    logic       burst_half      = 1'b0;

    // ---------------------------------------------------------------- parts

    pq_seq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .half    (half),
        .bias_en (bias_en),
        .drv_en  (drv_en),
        .pa_en   (pa_en),
        .fast    (fast),
        .ready   (ready),
        .half_en (half_en)
    );

    pq_model model (
        .bias_en       (bias_en),
        .drv_en        (drv_en),
        .pa_en         (pa_en),
        .fast          (fast),
        .half_en       (half_en),
        .vdd           (vdd),
        .in_amplitude  (in_amplitude),
        .out_amplitude (out_amplitude),
        .idd           (idd)
    );

    // Rising edges fall on a fixed grid of PERIOD; a stopped clock stays low.
    initial forever begin
        #(PERIOD / 2);
        clk = clock_running ? !clk : 1'b0;
    end

    // ---------------------------------------------------------------- monitors

    task automatic fail(input string what);
        failures++;
        $display("seq_tb: %0.3f ns: %s", $realtime, what);
    endtask

    always @(posedge clk) last_edge = $realtime;
    always @(posedge bias_en) bias_rise = $realtime;
    always @(posedge drv_en) drv_rise = $realtime;
    always @(posedge pa_en) pa_rise = $realtime;
    always @(posedge fast) fast_rise = $realtime;
    always @(negedge fast) fast_fall = $realtime;
    always @(posedge sequencer.gated_clk) gated_edges++;

    always @(posedge ready) begin
        ready_rise      = $realtime;
        ready_amplitude = out_amplitude;
    end

    // Checked 1 ps after a change, once every register of the edge has moved.
    always @(bias_en or drv_en or pa_en or ready) begin
        #0.001;
        if ((pa_en && !drv_en) || (drv_en && !bias_en) || (ready && !pa_en))
            fail($sformatf("stage on without the one before it (bias %b drv %b pa %b ready %b)",
                           bias_en, drv_en, pa_en, ready));
    end

    always @(bias_en or drv_en or pa_en or fast or ready or half_en) begin
        if (rst_n === 1'b1 && $realtime - last_edge > TOLERANCE)
            fail("an output moved without a CLK edge");
    end

    // The mode of a burst is HALF as it stood at the CLK edge where bias_en
    // rose, and half_en follows bias_en in that burst alone.
    always @(posedge clk) half_at_edge = half;
    always @(posedge bias_en) burst_half = half_at_edge;

    always @(bias_en or half_en) begin
        #0.001;
        if (rst_n === 1'b1 && half_en !== (bias_en && burst_half))
            fail($sformatf("half_en %b with bias_en %b in a burst sampled with HALF %b",
                           half_en, bias_en, burst_half));
    end

    always @(posedge clk) begin
        stages_before = {bias_en, drv_en, pa_en};
        #1;
        stages_moved = stages_before ^ {bias_en, drv_en, pa_en};
        if ((stages_moved & (stages_moved - 3'd1)) != 3'd0)
            fail("two stages moved at one CLK edge");
    end

    // ---------------------------------------------------------------- checks

    task automatic expect_outputs(input logic bias, drv, pa, step, rdy, input string where);
        if ({bias_en, drv_en, pa_en, fast, ready} !== {bias, drv, pa, step, rdy})
            fail($sformatf("%s: bias %b drv %b pa %b fast %b ready %b, expected %b %b %b %b %b",
                           where, bias_en, drv_en, pa_en, fast, ready, bias, drv, pa, step, rdy));
    endtask

    task automatic expect_time(input string name, input real actual, input real expected);
        if (actual < expected - TOLERANCE || actual > expected + TOLERANCE)
            fail($sformatf("%s at %0.3f ns after the EN edge, expected %0.3f", name, actual, expected));
    endtask

    task automatic expect_off(input string where);
        expect_outputs(0, 0, 0, 0, 0, where);
        expect_half(1'b0, where);
    endtask

    task automatic expect_half(input logic mode, input string where);
        if (half_en !== mode)
            fail($sformatf("%s: half_en %b, expected %b", where, half_en, mode));
    endtask

    // The wake-up of expect_wake with half_en high from bias_en on.
    task automatic expect_half_wake(input logic mode, input string where);
        for (int k = 0; k <= 9; k++) begin
            if (k > 0) @(posedge clk);
            #0.5;
            expect_outputs(k >= 2, k >= 3, k >= 4, k >= 2 && k <= 4, k >= 8,
                           $sformatf("%s, edge %0d", where, k));
            expect_half(mode && k >= 2, $sformatf("%s, edge %0d", where, k));
        end
    endtask

    // The shutdown of expect_shutdown with half_en dropping with bias_en.
    task automatic expect_half_shutdown(input logic mode, input string where);
        for (int k = 0; k <= 7; k++) begin
            if (k > 0) @(posedge clk);
            #0.5;
            expect_outputs(k < 5, k < 4, k < 3, 0, k < 2, $sformatf("%s, edge %0d", where, k));
            expect_half(mode && k < 5, $sformatf("%s, edge %0d", where, k));
        end
    endtask

    // Edge k after an EN rise or a reset release, edge 1 being the first to
    // see it: bias_en at 2, drv_en at 3, pa_en at 4, FAST for each step's
    // first cycle, READY four cycles after pa_en.
    task automatic expect_wake(input string where);
        for (int k = 0; k <= 9; k++) begin
            if (k > 0) @(posedge clk);
            #0.5;
            expect_outputs(k >= 2, k >= 3, k >= 4, k >= 2 && k <= 4, k >= 8,
                           $sformatf("%s, edge %0d", where, k));
        end
    endtask

    // READY drops at the second edge after EN falls, then pa_en, drv_en and
    // bias_en one cycle apart.
    task automatic expect_shutdown(input string where);
        for (int k = 0; k <= 7; k++) begin
            if (k > 0) @(posedge clk);
            #0.5;
            expect_outputs(k < 5, k < 4, k < 3, 0, k < 2, $sformatf("%s, edge %0d", where, k));
        end
    endtask

    task automatic expect_quiet(input int cycles, input string where);
        int edges_before;
        edges_before = gated_edges;
        repeat (cycles) @(posedge clk);
        #0.5;
        expect_off(where);
        if (gated_edges != edges_before)
            fail($sformatf("%s: %0d gated clock edges in power-down", where, gated_edges - edges_before));
    endtask

    // After EN has fallen, whatever had started: all off within seven edges
    // and READY never raised (the order is held by the monitors).
    task automatic expect_step_back(input real t_fall, input string where);
        repeat (7) @(posedge clk);
        #0.5;
        expect_off(where);
        if (ready_rise > t_fall) fail($sformatf("%s: READY rose after EN fell", where));
    endtask

    task automatic count_unknown(input string where);
        logic [5:0] outputs;
        outputs = {bias_en, drv_en, pa_en, fast, ready, half_en};
        for (int i = 0; i < 6; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("seq_tb: %0.3f ns: %s: output %0d unknown", $realtime, where, i);
            end
        end
    endtask

    task automatic enable_after_edge(input real offset, input logic level);
        @(posedge clk);
        #(offset);
        en = level;
    endtask

    // ---------------------------------------------------------------- scenarios

    initial begin
        real t0;
        real settled;
        real error_db;
        int  offset;
        int  width;
        real drop_times [3];

        void'($urandom(seed));
        drop_times = '{70.0, 100.0, 150.0};

        // reset, pulsed after t = 0 so that Icarus sees the edge
        #1 rst_n = 1'b0;
        #0.1 count_unknown("in reset");
        #8.9 rst_n = 1'b1;
        #0.1 count_unknown("after reset");
        expect_quiet(3, "after reset");
        count_unknown("three cycles after reset");

        // wake-up with EN 1 ns after a CLK edge
        enable_after_edge(1.0, 1'b1);
        t0 = $realtime;
        expect_wake("wake-up");
        expect_time("bias_en", bias_rise - t0, 61.5);
        expect_time("drv_en", drv_rise - t0, 92.75);
        expect_time("pa_en", pa_rise - t0, 124.0);
        expect_time("fast rise", fast_rise - t0, 61.5);
        expect_time("fast fall", fast_fall - t0, 155.25);
        expect_time("ready", ready_rise - t0, 249.0);

        // envelope at READY against its final value
        repeat (12) @(posedge clk);
        settled = out_amplitude;
        // a NaN fails every comparison, so it is caught by the first
        if (!(settled > 0.0 && ready_amplitude > 0.0)) begin
            fail($sformatf("no output envelope (%g V at READY, %g V settled)", ready_amplitude, settled));
        end else begin
            error_db = 20.0 * $log10(ready_amplitude / settled);
            $display("seq_tb: envelope at READY %0.4f V, settled %0.4f V, error %0.3f dB",
                     ready_amplitude, settled, error_db);
            if (!(error_db <= ENVELOPE_DB && error_db >= -ENVELOPE_DB))
                fail($sformatf("envelope %0.3f dB from its final value at READY", error_db));
        end

        // EN falling
        enable_after_edge(1.0, 1'b0);
        expect_shutdown("shutdown");
        expect_quiet(4, "power-down");

        // EN dropped in the middle of a wake-up: after bias_en, after drv_en,
        // and after pa_en before READY
        foreach (drop_times[i]) begin
            enable_after_edge(1.0, 1'b1);
            #(drop_times[i] - 1.0);
            en = 1'b0;
            t0 = $realtime;
            expect_step_back(t0, $sformatf("EN dropped %0.0f ns into a wake-up", drop_times[i]));
            expect_quiet(2, "power-down after an interrupted wake-up");
        end

        // EN pulses shorter than a cycle: one between two edges is never
        // seen, others catch one edge
        enable_after_edge(5.0, 1'b1);
        #15 en = 1'b0;
        expect_quiet(8, "EN pulse between two edges");
        for (int i = 0; i < 6; i++) begin
            offset = 1 + $urandom % 29;
            width  = 1 + $urandom % 30;
            enable_after_edge(real'(offset), 1'b1);
            #(width) en = 1'b0;
            t0 = $realtime;
            expect_step_back(t0, $sformatf("EN pulse of %0d ns at %0d ns after an edge", width, offset));
            expect_quiet(2, "power-down after a short EN pulse");
        end

        // clock stopped after bias_en and restarted
        enable_after_edge(1.0, 1'b1);
        repeat (2) @(posedge clk);
        #10 clock_running = 1'b0;
        #1000;
        expect_outputs(1, 0, 0, 1, 0, "clock stopped for 1 us");
        clock_running = 1'b1;
        for (int k = 1; k <= 7; k++) begin
            @(posedge clk);
            #0.5;
            expect_outputs(1, 1, k >= 2, k <= 2, k >= 6, $sformatf("clock restarted, edge %0d", k));
        end
        enable_after_edge(1.0, 1'b0);
        expect_shutdown("shutdown after the clock restarted");

        // reset asserted in a burst with every stage on
        enable_after_edge(1.0, 1'b1);
        repeat (12) @(posedge clk);
        expect_outputs(1, 1, 1, 0, 1, "before the reset burst");
        #7 rst_n = 1'b0;
        #0.1 expect_off("0.1 ns into the reset burst");
        count_unknown("in the reset burst");
        #2 rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #3 rst_n = 1'b1;
        #0.5 rst_n = 1'b0;
        #0.1 expect_off("in the reset burst");
        @(posedge clk);
        #1 rst_n = 1'b1;
        count_unknown("after the reset burst");
        expect_wake("wake-up after the reset burst");
        enable_after_edge(1.0, 1'b0);
        expect_shutdown("shutdown after the reset burst");
        expect_quiet(2, "power-down after the reset burst");

        // HALF set a cycle ahead of EN, then cleared
        enable_after_edge(1.0, 1'b0);
        half = 1'b1;
        enable_after_edge(1.0, 1'b1);
        expect_half_wake(1'b1, "wake-up with HALF set");
        enable_after_edge(1.0, 1'b0);
        expect_half_shutdown(1'b1, "shutdown with HALF set");
        half = 1'b0;
        expect_quiet(2, "power-down after HALF cleared");
        enable_after_edge(1.0, 1'b1);
        expect_half_wake(1'b0, "wake-up with HALF cleared");
        enable_after_edge(1.0, 1'b0);
        expect_half_shutdown(1'b0, "shutdown with HALF cleared");

        // HALF toggling in power-down moves nothing and opens no clock gate
        fork
            expect_quiet(8, "HALF toggling in power-down");
            for (int i = 0; i < 12; i++) #(7 + 3 * i) half = !half;
        join
        half = 1'b0;

        // HALF changed in a burst takes effect at the next wake-up alone
        enable_after_edge(1.0, 1'b1);
        repeat (3) @(posedge clk);
        #5 half = 1'b1;
        repeat (8) @(posedge clk);
        #0.5 expect_outputs(1, 1, 1, 0, 1, "HALF set in a full-mode burst");
        expect_half(1'b0, "HALF set in a full-mode burst");
        enable_after_edge(1.0, 1'b0);
        expect_half_shutdown(1'b0, "shutdown after HALF set in a burst");
        enable_after_edge(1.0, 1'b1);
        expect_half_wake(1'b1, "wake-up after HALF set in a burst");
        #3 half = 1'b0;
        repeat (4) @(posedge clk);
        #0.5 expect_half(1'b1, "HALF cleared in a half-mode burst");
        enable_after_edge(1.0, 1'b0);
        expect_half_shutdown(1'b1, "shutdown after HALF cleared in a burst");
        expect_quiet(2, "power-down after HALF changed in bursts");

        // HALF and EN changed in the same CLK cycle, at once and apart in
        // either order; the burst takes the new HALF
        for (int i = 0; i < 6; i++) begin
            offset = 2 + $urandom % 20;
            width  = (i % 3 == 2) ? 0 : 1 + $urandom % (28 - offset);
            @(posedge clk);
            #(offset);
            if (i % 3 == 0) begin
                half = !half;
                #(width) en = 1'b1;
            end else begin
                en = 1'b1;
                #(width) half = !half;
            end
            expect_half_wake(half, $sformatf("HALF to %b %0d ns %s EN in its cycle", half, width,
                                             i % 3 == 0 ? "before" : "after"));
            @(posedge clk);
            #(offset) half = !half;
            en = 1'b0;
            expect_half_shutdown(!half, $sformatf("HALF to %b as EN fell", half));
            expect_quiet(2, "power-down after HALF and EN moved together");
        end
        half = 1'b0;

        // EN dropped and raised again in a step-down, with HALF changed.
        // Raised after edge 1, 2 or 3, EN is seen while bias_en is still
        // high, so the stages step up again from where they stood, in the
        // old mode.
        half = 1'b1;
        enable_after_edge(1.0, 1'b1);
        expect_half_wake(1'b1, "wake-up before the interrupted step-downs");
        for (int k = 1; k <= 3; k++) begin
            enable_after_edge(1.0, 1'b0);
            repeat (k) @(posedge clk);
            #1 half = 1'b0;
            en = 1'b1;
            repeat (8) @(posedge clk);
            #0.5 expect_outputs(1, 1, 1, 0, 1, $sformatf("EN back after edge %0d of a step-down", k));
            expect_half(1'b1, $sformatf("EN back after edge %0d of a step-down", k));
            half = 1'b1;
        end

        // Raised after edge 4, EN is first seen at edge 5, where bias_en
        // falls, so a new burst starts and samples HALF afresh.
        enable_after_edge(1.0, 1'b0);
        repeat (4) @(posedge clk);
        #1 half = 1'b0;
        en = 1'b1;
        for (int k = 1; k <= 9; k++) begin
            @(posedge clk);
            #0.5;
            expect_outputs(k >= 2, k >= 3, k >= 4, k >= 2 && k <= 4, k >= 8,
                           $sformatf("EN back after edge 4 of a step-down, edge %0d", k));
            expect_half(1'b0, $sformatf("EN back after edge 4 of a step-down, edge %0d", k));
        end
        enable_after_edge(1.0, 1'b0);
        expect_half_shutdown(1'b0, "shutdown after the interrupted step-downs");
        expect_quiet(2, "power-down after the step-down cases");

        // several wake-ups in a row at fixed random points of the cycle
        for (int i = 0; i < 5; i++) begin
            offset = 1 + $urandom % 29;
            enable_after_edge(real'(offset), 1'b1);
            expect_wake($sformatf("wake-up %0d of a row", i + 1));
            repeat ($urandom % 6) @(posedge clk);
            enable_after_edge(real'(1 + $urandom % 29), 1'b0);
            expect_shutdown($sformatf("shutdown %0d of a row", i + 1));
            repeat ($urandom % 3) @(posedge clk);
        end
        expect_quiet(4, "power-down at the end");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "seq_tb: the scenarios did not finish within 100 us");
    end

endmodule
