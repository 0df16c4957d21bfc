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
    logic       clock_running   = 1'b1;
    logic       bias_en;
    logic       drv_en;
    logic       pa_en;
    logic       fast;
    logic       ready;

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

    // ---------------------------------------------------------------- parts

    pq_seq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .bias_en (bias_en),
        .drv_en  (drv_en),
        .pa_en   (pa_en),
        .fast    (fast),
        .ready   (ready)
    );

    pq_model model (
        .bias_en       (bias_en),
        .drv_en        (drv_en),
        .pa_en         (pa_en),
        .fast          (fast),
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

    always @(bias_en or drv_en or pa_en or fast or ready) begin
        if (rst_n === 1'b1 && $realtime - last_edge > TOLERANCE)
            fail("an output moved without a CLK edge");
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
        logic [4:0] outputs;
        outputs = {bias_en, drv_en, pa_en, fast, ready};
        for (int i = 0; i < 5; i++) begin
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
