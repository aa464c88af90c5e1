// ==============================================================================
// lysca_model_tb.sv : file-driven testbench of the stage model
// ==============================================================================

module lysca_model_tb;

    logic        convert = 1'b0;
    real         vinp, vinp_slope, vinp_curve, vinn, vinn_slope, vinn_curve;
    real         vdd, vref;
    real         track_level_low, track_level_mid, track_level_high;
    real         track_delay_low, track_delay_mid, track_delay_high;
    real         threshold_0, threshold_1, threshold_2, threshold_3, threshold_4, threshold_5;
    real         strobe_skew;
    real         c1, c2, c_vx, c_cls, c_ramp;
    real         i0_p, r_out_p, i0_n, r_out_n, zcd_delay;
    real         opamp_gain, tau_closed, window;
    real         noise_rms;
    logic [63:0] seed;
    int          code;
    real         sampled, coarse, residue;

    lysca_stage_model dut (.*);

    // --------------------------------------------------------------------------
    // Parameter file
    // --------------------------------------------------------------------------
    // One "name value" line each, in the order read below. A name out of place
    // or a value that does not parse stops the run, so nothing takes a default.

    int          params_file;
    reg [8*32-1:0] name;

    task automatic read_param(input reg [8*32-1:0] expected, output real value);
        int count;
        count = $fscanf(params_file, "%s %f\n", name, value);
        if (count != 2 || name != expected) begin
            $display("lysca_model_tb: parameter %0s missing or out of place", expected);
            $fatal(1);
        end
    endtask

    task automatic read_params(input string path);
        real raw_seed;
        params_file = $fopen(path, "r");
        if (params_file == 0) begin
            $display("lysca_model_tb: cannot open %0s", path);
            $fatal(1);
        end
        read_param("vdd", vdd);
        read_param("vref", vref);
        read_param("track_level_low", track_level_low);
        read_param("track_level_mid", track_level_mid);
        read_param("track_level_high", track_level_high);
        read_param("track_delay_low", track_delay_low);
        read_param("track_delay_mid", track_delay_mid);
        read_param("track_delay_high", track_delay_high);
        read_param("threshold_0", threshold_0);
        read_param("threshold_1", threshold_1);
        read_param("threshold_2", threshold_2);
        read_param("threshold_3", threshold_3);
        read_param("threshold_4", threshold_4);
        read_param("threshold_5", threshold_5);
        read_param("strobe_skew", strobe_skew);
        read_param("c1", c1);
        read_param("c2", c2);
        read_param("c_vx", c_vx);
        read_param("c_cls", c_cls);
        read_param("c_ramp", c_ramp);
        read_param("i0_p", i0_p);
        read_param("r_out_p", r_out_p);
        read_param("i0_n", i0_n);
        read_param("r_out_n", r_out_n);
        read_param("zcd_delay", zcd_delay);
        read_param("opamp_gain", opamp_gain);
        read_param("tau_closed", tau_closed);
        read_param("window", window);
        read_param("noise_rms", noise_rms);
        read_param("seed", raw_seed);
        seed = 64'(longint'(raw_seed));
        $fclose(params_file);
    endtask

    // --------------------------------------------------------------------------
    // Conversions
    // --------------------------------------------------------------------------

    string params_path, inputs_path, residues_path;
    int    inputs_file, residues_file, count;
    int    conversions = 0;

    initial begin
        if (!$value$plusargs("params=%s", params_path)
            || !$value$plusargs("inputs=%s", inputs_path)
            || !$value$plusargs("residues=%s", residues_path)) begin
            $display("lysca_model_tb: +params=, +inputs= and +residues= are needed");
            $fatal(1);
        end
        read_params(params_path);

        inputs_file = $fopen(inputs_path, "r");
        residues_file = $fopen(residues_path, "w");
        if (inputs_file == 0 || residues_file == 0) begin
            $display("lysca_model_tb: cannot open %0s or %0s", inputs_path, residues_path);
            $fatal(1);
        end

        while (!$feof(inputs_file)) begin
            count = $fscanf(inputs_file, "%f %f %f %f %f %f\n",
                            vinp, vinp_slope, vinp_curve, vinn, vinn_slope, vinn_curve);
            if (count == -1) break;
            if (count != 6) begin
                $display("lysca_model_tb: input line %0d has %0d fields", conversions + 1, count);
                $fatal(1);
            end
            #1 convert = 1'b1;
            #1 convert = 1'b0;
            $fwrite(residues_file, "%0d %.12e %.12e %.12e\n", code, sampled, coarse, residue);
            conversions++;
        end
        $fclose(inputs_file);
        $fclose(residues_file);
        $display("lysca_model_tb: %0d conversions", conversions);
        $finish;
    end

endmodule
