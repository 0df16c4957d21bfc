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

    // The supply, power-down current and settling are shared by both modes.
    // Each mode has its own stages and currents, the half-power mode's under
    // a half_ prefix. A file may hold either mode's set or both, and running
    // a mode whose set is missing stops the simulation.
    localparam int SHARED = 8;
    localparam int MODED  = 11;
    localparam int COUNT  = SHARED + 2 * MODED;

    // names in the parameter file, in the order of values
    string NAMES [COUNT] = '{
        "vdd_fit",       "idd_off",
        "bias_delay",    "bias_tau",     "drv_delay",       "drv_tau",     "pa_delay", "pa_tau",
        "drv_gain",      "drv_sat",      "drv_smooth",
        "out_gain",      "out_sat",      "out_smooth",
        "idd_bias",      "idd_drv",      "idd_pa",          "idd_c1",      "idd_c2",
        "half_drv_gain", "half_drv_sat", "half_drv_smooth",
        "half_out_gain", "half_out_sat", "half_out_smooth",
        "half_idd_bias", "half_idd_drv", "half_idd_pa",     "half_idd_c1", "half_idd_c2"
    };
    real   values [COUNT];
    bit    [COUNT-1:0] found;
    bit    loaded = 1'b0;
    bit    mode_loaded [2];
    string path;

    real vdd_fit, idd_off;
    real bias_delay, bias_tau, drv_delay, drv_tau, pa_delay, pa_tau;
    real drv_gain [2], drv_sat [2], drv_smooth [2];
    real out_gain [2], out_sat [2], out_smooth [2];
    real idd_bias [2], idd_drv [2], idd_pa [2], idd_c1 [2], idd_c2 [2];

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
        string  line;
        string  name;
        string  extra;
        real    value;
        integer file;
        integer count;
        integer cut;
        int     first;
        int     present;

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

        // every shared name, and each mode's set whole or not at all
        for (int i = 0; i < SHARED; i++)
            if (!found[i]) $fatal(1, "pq_model: %s has no %s", path, NAMES[i]);
        for (int mode = 1; mode >= 0; mode--) begin
            first   = SHARED + mode * MODED;
            present = 0;
            for (int i = first; i < first + MODED; i++)
                present += found[i];
            mode_loaded[mode] = present == MODED;
            if (present > 0 || (mode == 0 && !mode_loaded[1]))
                for (int i = first; i < first + MODED; i++)
                    if (!found[i]) $fatal(1, "pq_model: %s has no %s", path, NAMES[i]);
        end

        vdd_fit    = values[0];
        idd_off    = values[1];
        bias_delay = values[2];
        bias_tau   = values[3];
        drv_delay  = values[4];
        drv_tau    = values[5];
        pa_delay   = values[6];
        pa_tau     = values[7];
        for (int mode = 0; mode < 2; mode++) begin
            first            = SHARED + mode * MODED;
            drv_gain[mode]   = values[first];
            drv_sat[mode]    = values[first + 1];
            drv_smooth[mode] = values[first + 2];
            out_gain[mode]   = values[first + 3];
            out_sat[mode]    = values[first + 4];
            out_smooth[mode] = values[first + 5];
            idd_bias[mode]   = values[first + 6];
            idd_drv[mode]    = values[first + 7];
            idd_pa[mode]     = values[first + 8];
            idd_c1[mode]     = values[first + 9];
            idd_c2[mode]     = values[first + 10];
        end
        loaded = 1'b1;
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
    // delays and time constants already hold its effect. half_en selects
    // the parameter set; an unconnected half_en is the full-power mode.
    task automatic evaluate;
        int mode;
        mode = half_en === 1'b1;
        if (!mode_loaded[mode])
            $fatal(1, "pq_model: %s has no %s-power parameters", path, mode ? "half" : "full");
        bias_share     = settle(bias_en, bias_on, bias_delay, bias_tau);
        drv_share      = settle(drv_en, drv_on, drv_delay, drv_tau);
        pa_share       = settle(pa_en, pa_on, pa_delay, pa_tau);
        gate_amplitude = bias_share * drv_share
                       * rapp(in_amplitude, drv_gain[mode], drv_sat[mode], drv_smooth[mode]);
        out_amplitude  = pa_share * rapp(gate_amplitude, out_gain[mode],
                                         out_sat[mode] * vdd / vdd_fit, out_smooth[mode]);
        idd            = idd_off + bias_share * idd_bias[mode] + drv_share * idd_drv[mode]
                       + pa_share * (idd_pa[mode] + idd_c1[mode] * out_amplitude
                                     + idd_c2[mode] * out_amplitude * out_amplitude);
    endtask

    initial begin
        out_amplitude = 0.0;
        idd           = 0.0;
        bias_on       = 0.0;
        drv_on        = 0.0;
        pa_on         = 0.0;
    end

    always @(bias_en or drv_en or pa_en or fast or half_en or vdd or in_amplitude) begin
        #0 if (loaded) evaluate;
    end

    always begin
        #(UPDATE_NS);
        if (loaded) evaluate;
    end

endmodule
