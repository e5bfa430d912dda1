`timescale 1ns/1ps

// Trim transfer and decision delay of the model, printed for the datasheet's plots
module vigil_comp_model_curves_tb;

    real        inp = 0.0, inn = 0.0;
    logic       clk = 1'b0, cal = 1'b1, trim_sign = 1'b0;
    logic [6:0] trim_mag = 7'd0;
    logic       outp, outn;

    vigil_comp_model model (.*);

    real overdrive;
    initial begin
        #1;

        // trip point at every signed code, in the search state as the trim bench sees it
        for (int code = -127; code <= 127; code++)
            $display("transfer %0d %.6e", code, model.trip_point(code > 0, 7'((code < 0) ? -code : code), 1'b1));

        // delay from 10 uV to 100 mV, 20 points a decade
        for (int point = 0; point <= 80; point++) begin
            overdrive = 10.0 ** (-5.0 + point / 20.0);
            $display("delay %.6e %.6e", overdrive, model.delay_ns(overdrive));
        end
        $finish;
    end

endmodule
