`timescale 1ns/1ps

// Trip point of vigil_comp_model at each signed code, and its delay at 0.6 mV, with noise off
module vigil_comp_model_step_tb;

    real inp, inn;
    logic clk, cal, trim_sign;
    logic [6:0] trim_mag;
    logic outp, outn;

    vigil_comp_model dut (
        .inp(inp), .inn(inn), .clk(clk), .cal(cal), .trim_sign(trim_sign), .trim_mag(trim_mag),
        .outp(outp), .outn(outn)
    );

    localparam real SPAN = 0.25;
    localparam int STEPS = 40;
    localparam real HALF_NS = 50.0;
    localparam real OVERDRIVE = 0.6e-3;

    // one evaluation; the output is read half a period after the rising edge
    task automatic decide(input real vin, output logic decision);
        inp = vin / 2.0;
        inn = -vin / 2.0;
        #(HALF_NS) clk = 1'b1;
        #(HALF_NS) clk = 1'b0;
        if ((outp ^ outn) !== 1'b1)
            $fatal(1, "vigil_comp_model_step_tb: outputs %b %b at %g V", outp, outn, vin);
        decision = outp;
    endtask

    task automatic set_code(input int code);
        trim_sign = (code > 0);
        trim_mag = 7'((code < 0) ? -code : code);
    endtask

    task automatic trip(output real point);
        real low, high, middle;
        logic decision;
        low = -SPAN;
        high = SPAN;
        decide(low, decision);
        if (decision !== 1'b0) $fatal(1, "vigil_comp_model_step_tb: trip point below %g V", low);
        decide(high, decision);
        if (decision !== 1'b1) $fatal(1, "vigil_comp_model_step_tb: trip point above %g V", high);
        for (int step = 0; step < STEPS; step++) begin
            middle = (low + high) / 2.0;
            decide(middle, decision);
            if (decision) high = middle;
            else low = middle;
        end
        point = (low + high) / 2.0;
    endtask

    string params, codes;
    int file, count, code;
    real point, edge_time;
    logic decision;

    initial begin
        clk = 1'b0;
        cal = 1'b0;
        inp = 0.0;
        inn = 0.0;
        set_code(0);
        if (!$value$plusargs("params=%s", params)) $fatal(1, "vigil_comp_model_step_tb: no +params=PATH");
        if (!$value$plusargs("codes=%s", codes)) $fatal(1, "vigil_comp_model_step_tb: no +codes=PATH");
        dut.load_params(params);
        dut.set_param("noise_v", 0.0);

        // trip point at every code of the list
        file = $fopen(codes, "r");
        if (file == 0) $fatal(1, "vigil_comp_model_step_tb: cannot open %s", codes);
        while (!$feof(file)) begin
            count = $fscanf(file, "%d\n", code);
            if (count != 1) $fatal(1, "vigil_comp_model_step_tb: unreadable line in %s", codes);
            set_code(code);
            trip(point);
            $display("trip %0d %.9e", code, point);
        end
        $fclose(file);

        // delay from the rising edge at 0.6 mV above the trip point of code 0
        set_code(0);
        trip(point);
        decide(point - OVERDRIVE, decision);
        inp = (point + OVERDRIVE) / 2.0;
        inn = -(point + OVERDRIVE) / 2.0;
        #(HALF_NS) clk = 1'b1;
        edge_time = $realtime;
        fork
            @(posedge outp);
            #(HALF_NS) $fatal(1, "vigil_comp_model_step_tb: no decision within %g ns", HALF_NS);
        join_any
        disable fork;
        $display("delay %.3f %.6f", OVERDRIVE * 1e3, $realtime - edge_time);
        $finish;
    end

endmodule
