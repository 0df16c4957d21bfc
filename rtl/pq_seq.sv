// -----------------------------------------------------------------------------
// pq_seq.sv   wake-up sequencer of the amplifier
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pq_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic half,
    output logic bias_en,
    output logic drv_en,
    output logic pa_en,
    output logic fast,
    output logic ready,
    output logic half_en
);

    localparam int unsigned READY_CYCLES = 4;

    logic       sync_first;
    logic       sync_second;
    logic       gate_enable;
    logic       gate_latched;
    logic       gated_clk;
    logic       step_up;
    logic       step_down;
    logic       bias_next;
    logic [1:0] count;

    // ---------------------------------------------------------------- synchroniser

    // These two flops are the only ones that see CLK in power-down.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= en;
            sync_second <= sync_first;
        end
    end

    // ---------------------------------------------------------------- clock gate

    // Latch open while CLK is low, so the gated clock has no glitch. The first
    // synchroniser stage opens the gate one edge ahead of bias_en.
    assign gate_enable = sync_first | sync_second | bias_en | drv_en | pa_en
                       | fast | ready | (count != 2'd0);

    always_latch begin
        if (!clk) gate_latched = gate_enable;
    end

    assign gated_clk = clk & gate_latched;

    // ---------------------------------------------------------------- steps

    // The stages form a thermometer code that moves one step a cycle, so a
    // stage is never on without the ones before it, whatever EN does. bias_en
    // samples the first synchroniser flop directly and rises on the second
    // edge after EN. While the two synchroniser flops disagree the code
    // holds, so on the way down pa_en drops one edge after READY.
    assign step_up   = sync_first;
    assign step_down = !sync_first && !sync_second;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            drv_en  <= 1'b0;
            pa_en   <= 1'b0;
            fast    <= 1'b0;
        end else begin
            if (step_up) begin
                bias_en <= 1'b1;
                drv_en  <= bias_en;
                pa_en   <= drv_en;
            end else if (step_down) begin
                bias_en <= drv_en;
                drv_en  <= pa_en;
                pa_en   <= 1'b0;
            end
            fast <= step_up && !pa_en;
        end
    end

    // ---------------------------------------------------------------- half-power mode

    // HALF is not synchronised. It is sampled only at the edge where bias_en
    // rises from all-off, one CLK period after the edge at which sync_first
    // first saw EN, so a HALF that settles no later than EN rises has been
    // stable for a full period there. A synchroniser would put another flop
    // on CLK in power-down. half_en falls at the edge where bias_en falls, so
    // the mode holds while any stage is on and bias_en keeps its clock open.
    assign bias_next = step_up ? 1'b1 : step_down ? drv_en : bias_en;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) half_en <= 1'b0;
        else        half_en <= bias_next && (bias_en ? half_en : half);
    end

    // ---------------------------------------------------------------- ready

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 2'd0;
            ready <= 1'b0;
        end else if (pa_en && sync_first) begin
            if (!ready) begin
                if (count == 2'(READY_CYCLES - 1)) ready <= 1'b1;
                else count <= count + 2'd1;
            end
        end else begin
            count <= 2'd0;
            ready <= 1'b0;
        end
    end

endmodule
