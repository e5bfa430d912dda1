`timescale 1ns/1ps

// Calibration sweep: vigil_cal around the model over many mismatch draws, each without and with noise
module vigil_cal_sweep_tb;

    localparam real PERIOD  = 5.0;
    localparam int  GIVE_UP = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    real  inp = 0.3;
    real  inn = 0.3;

    always #(PERIOD / 2) clk = !clk;

    // comparator, decision flop, clock gate and controller, as in vigil_comp
    logic outp, outn, dec;
    logic cal, trim_sign, done;
    logic [6:0] trim_mag;
    logic gate_open;
    logic clk_cal;

    vigil_comp_model model (
        .inp(inp), .inn(inn), .clk(clk), .cal(cal),
        .trim_sign(trim_sign), .trim_mag(trim_mag),
        .outp(outp), .outn(outn)
    );

    always @(negedge clk) dec <= outp;
    always @(clk or cal) if (!clk) gate_open = cal;
    assign clk_cal = clk & gate_open;

    vigil_cal dut (
        .clk(clk_cal), .rst_n(rst_n), .dec(dec),
        .cal(cal), .trim_sign(trim_sign), .trim_mag(trim_mag), .done(done)
    );

    // one search from reset; cycles counts rising clk edges from release to done
    task automatic calibrate(output int cycles);
        @(posedge clk);
        #(0.3 * PERIOD);
        rst_n = 1'b0;
        @(posedge clk);
        #(0.45 * PERIOD);
        rst_n = 1'b1;
        cycles = 0;
        do begin
            @(posedge clk);
            cycles++;
            #(0.2 * PERIOD);
        end while (done !== 1'b1 && cycles < GIVE_UP);
        if (done !== 1'b1) cycles = -1;
    endtask

    string params, draws, results;
    int    input_file, output_file, count, index, seed_base, cycles_clean, cycles_noisy;
    real   noise, vos;
    real   weight [7];
    logic  sign_clean, sign_noisy;
    logic [6:0] magnitude_clean, magnitude_noisy;

    initial begin
        if (!$value$plusargs("sweep_params=%s", params) || !$value$plusargs("sweep_draws=%s", draws)
            || !$value$plusargs("sweep_out=%s", results) || !$value$plusargs("sweep_seed=%d", seed_base))
            $fatal(1, "vigil_cal_sweep_tb: needs +sweep_params, +sweep_draws, +sweep_out and +sweep_seed");
        model.load_params(params);
        noise = model.noise_v;

        // reach of the search at the corner's own weights
        $display("trim_range_v = %.9e %.9e", model.trim_voltage(1'b1, 7'd127, 1'b1),
                 model.trim_voltage(1'b0, 7'd127, 1'b1));
        $display("half_unit = %.9e", model.dac_weight_half);

        input_file = $fopen(draws, "r");
        output_file = $fopen(results, "w");
        if (input_file == 0 || output_file == 0) $fatal(1, "vigil_cal_sweep_tb: cannot open %s or %s", draws, results);
        $fdisplay(output_file, "# draw sign_clean mag_clean cycles_clean sign_noisy mag_noisy cycles_noisy residual_clean_v residual_noisy_v search_noisy_v");

        index = -1;
        forever begin
            count = $fscanf(input_file, "%d %f %f %f %f %f %f %f %f\n", index, vos,
                            weight[0], weight[1], weight[2], weight[3], weight[4], weight[5], weight[6]);
            if (count != 9) begin
                if (count > 0 || !$feof(input_file)) $fatal(1, "vigil_cal_sweep_tb: unreadable draw after %0d", index);
                break;
            end
            model.set_param("vos_v", vos);
            foreach (weight[k]) model.set_param($sformatf("dac_weight_%0d", k), weight[k]);

            // the same draw without noise, then with the corner's noise and its own seed
            model.set_param("noise_v", 0.0);
            calibrate(cycles_clean);
            sign_clean = trim_sign;
            magnitude_clean = trim_mag;

            model.set_param("noise_v", noise);
            model.set_param("seed", real'(seed_base + index));
            calibrate(cycles_noisy);
            sign_noisy = trim_sign;
            magnitude_noisy = trim_mag;

            // Residuals are taken with CAL low, where the half unit has joined the
            // bus; the last column is the trip point the search itself saw.
            $fdisplay(output_file, "%0d %0d %0d %0d %0d %0d %0d %.9e %.9e %.9e", index,
                      sign_clean, magnitude_clean, cycles_clean, sign_noisy, magnitude_noisy, cycles_noisy,
                      model.trip_point(sign_clean, magnitude_clean, 1'b0),
                      model.trip_point(sign_noisy, magnitude_noisy, 1'b0),
                      model.trip_point(sign_noisy, magnitude_noisy, 1'b1));
        end

        $fclose(input_file);
        $fclose(output_file);
        $display("sweep done");
        $finish;
    end

endmodule
