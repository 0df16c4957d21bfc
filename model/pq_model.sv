// -----------------------------------------------------------------------------
// pq_model.sv   real-number model of the amplifier macro
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pq_model (
    input  logic bias_en,
    input  logic drv_en,
    input  logic pa_en,
    input  logic fast,
    input  logic half_en,        // half-power mode, held while bias_en is high
    input  real  vdd,            // supply, V
    input  real  in_amplitude,   // peak differential EMF of the 100-ohm input source, V
    output real  out_amplitude,  // peak voltage at RFOUT into 50 ohm, V
    output real  idd             // supply current, A
);

    // Outputs are recomputed on every input change and every 50 ps, so that
    // the settling after an enable shows in them.
    localparam real UPDATE_NS = 0.05;

    // ---------------------------------------------------------------- parameters

    localparam int COUNT = 19;

    // Names of the parameter file, in the order of the values below.
    string NAMES [COUNT] = '{
        "vdd_fit",
        "drv_gain",   "drv_sat",    "drv_smooth",
        "out_gain",   "out_sat",    "out_smooth",
        "idd_off",    "idd_bias",   "idd_drv",    "idd_pa",     "idd_c1",  "idd_c2",
        "bias_delay", "bias_tau",   "drv_delay",  "drv_tau",    "pa_delay", "pa_tau"
    };
    real values [COUNT];
    bit  [COUNT-1:0] found;
    bit  loaded = 1'b0;

    real vdd_fit;
    real drv_gain, drv_sat, drv_smooth;
    real out_gain, out_sat, out_smooth;
    real idd_off, idd_bias, idd_drv, idd_pa, idd_c1, idd_c2;
    real bias_delay, bias_tau, drv_delay, drv_tau, pa_delay, pa_tau;

    task automatic take(input string name, input real value);
        int index;
        index = -1;
        for (int i = 0; i < COUNT; i++)
            if (name == NAMES[i]) index = i;
        if (index < 0)
            $fatal(1, "pq_model: unknown parameter '%s'", name);
        values[index] = value;
        found[index]  = 1'b1;
    endtask

    initial begin : read_parameters
        string  path;
        string  line;
        string  name;
        string  extra;
        real    value;
        integer file;
        integer count;
        integer cut;

        found = '0;
        if (!$value$plusargs("pq_model_params=%s", path))
            $fatal(1, "pq_model: no +pq_model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pq_model: cannot open %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));

            // strip the comment
            cut = -1;
            for (int i = 0; i < line.len(); i++)
                if (cut < 0 && line[i] == "#") cut = i;
            if (cut >= 0) line = line.substr(0, cut - 1);

            name  = "";
            extra = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || name == "") continue;
            if (count != 2)
                $fatal(1, "pq_model: %s: '%s' is not a name and a number", path, line);
            take(name, value);
        end
        $fclose(file);
        for (int i = 0; i < COUNT; i++)
            if (!found[i]) $fatal(1, "pq_model: %s has no %s", path, NAMES[i]);
        vdd_fit    = values[0];
        drv_gain   = values[1];
        drv_sat    = values[2];
        drv_smooth = values[3];
        out_gain   = values[4];
        out_sat    = values[5];
        out_smooth = values[6];
        idd_off    = values[7];
        idd_bias   = values[8];
        idd_drv    = values[9];
        idd_pa     = values[10];
        idd_c1     = values[11];
        idd_c2     = values[12];
        bias_delay = values[13];
        bias_tau   = values[14];
        drv_delay  = values[15];
        drv_tau    = values[16];
        pa_delay   = values[17];
        pa_tau     = values[18];
        loaded     = 1'b1;
    end

    // ---------------------------------------------------------------- equations

    // Rapp AM-AM curve: y = g x / (1 + (g x / a_sat)^(2p))^(1/(2p))
    function automatic real rapp(input real x, input real gain, input real saturation,
                                 input real smooth);
        real linear;
        linear = gain * x;
        return linear / ((1.0 + (linear / saturation) ** (2.0 * smooth)) ** (1.0 / (2.0 * smooth)));
    endfunction

    // Delayed first-order settling after an enable's rising edge; a falling
    // edge turns the stage off at once.
    function automatic real settle(input logic enable, input real since, input real delay,
                                   input real tau);
        real t;
        if (enable !== 1'b1) return 0.0;
        t = $realtime - since - delay;
        if (t <= 0.0) return 0.0;
        return 1.0 - $exp(-t / tau);
    endfunction

    realtime bias_on, drv_on, pa_on;
    real     bias_share, drv_share, pa_share;
    real     gate_amplitude;

    always @(posedge bias_en) bias_on = $realtime;
    always @(posedge drv_en)  drv_on  = $realtime;
    always @(posedge pa_en)   pa_on   = $realtime;

    // The driver's feed is regulated, so vdd enters only the output stage:
    // its saturation amplitude is scaled by vdd over the fit's vdd. fast is
    // not used. The fit's enable steps pulse FAST as pq_seq does, so the
    // delays and time constants already hold its effect.
    task automatic evaluate;
        bias_share     = settle(bias_en, bias_on, bias_delay, bias_tau);
        drv_share      = settle(drv_en, drv_on, drv_delay, drv_tau);
        pa_share       = settle(pa_en, pa_on, pa_delay, pa_tau);
        gate_amplitude = bias_share * drv_share * rapp(in_amplitude, drv_gain, drv_sat, drv_smooth);
        out_amplitude  = pa_share * rapp(gate_amplitude, out_gain, out_sat * vdd / vdd_fit,
                                         out_smooth);
        idd            = idd_off + bias_share * idd_bias + drv_share * idd_drv
                       + pa_share * (idd_pa + idd_c1 * out_amplitude
                                     + idd_c2 * out_amplitude * out_amplitude);
    endtask

    initial begin
        out_amplitude = 0.0;
        idd           = 0.0;
        bias_on       = 0.0;
        drv_on        = 0.0;
        pa_on         = 0.0;
    end

    always @(bias_en or drv_en or pa_en or fast or vdd or in_amplitude) begin
        #0 if (loaded) evaluate;
    end

    always begin
        #(UPDATE_NS);
        if (loaded) evaluate;
    end

endmodule
