// -----------------------------------------------------------------------------
// pq_model_sweep.sv   pq_model over a list of input amplitudes
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pq_model_sweep;

    logic bias_en = 1'b0;
    logic drv_en  = 1'b0;
    logic pa_en   = 1'b0;
    logic fast    = 1'b0;
    logic half_en = 1'b0;
    real  vdd;
    real  in_amplitude = 0.0;
    real  out_amplitude;
    real  idd;

    pq_model model (.*);

    // The enables step one 32 MHz clock apart, and each input is held for
    // 1 us, long past every settling, before it is printed.
    initial begin
        string  path;
        integer file;
        integer count;
        real    value;

        if (!$value$plusargs("pq_sweep_inputs=%s", path))
            $fatal(1, "pq_model_sweep: no +pq_sweep_inputs=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pq_model_sweep: cannot open %s", path);
        // +pq_half sets the mode before bias_en rises, as pq_seq does
        half_en = $test$plusargs("pq_half");
        #1;
        vdd = model.vdd_fit;
        bias_en = 1'b1;
        #31.25 drv_en = 1'b1;
        #31.25 pa_en = 1'b1;
        while (!$feof(file)) begin
            count = $fscanf(file, " %f", value);
            if (count == 1) begin
                in_amplitude = value;
                #1000;
                $display("sweep %.9e %.9e %.9e", in_amplitude, out_amplitude, idd);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
