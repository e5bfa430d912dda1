`timescale 1ns/1ps

// Reset test of vigil_cal: counts every output bit that reads X or Z once reset
// has been asserted, with the clock running and with it still.
module vigil_cal_reset_tb;

    localparam real PERIOD = 5.0;

    logic clk = 1'b0;
    logic running = 1'b0;
    logic rst_n = 1'b1;
    logic dec = 1'bx;
    logic cal, trim_sign, done;
    logic [6:0] trim_mag;

    always #(PERIOD / 2) if (running) clk = !clk;

    vigil_cal dut (
        .clk(clk), .rst_n(rst_n), .dec(dec),
        .cal(cal), .trim_sign(trim_sign), .trim_mag(trim_mag), .done(done)
    );

    // decisions: unknown while reset is held, as from an unclocked flop, else random
    always @(negedge clk) dec <= rst_n ? 1'($urandom) : 1'bx;

    int unknown_outputs = 0;
    int reads = 0;

    // Each bit is compared alone: Icarus 13 gives $isunknown of a
    // concatenation as 1 even when every bit is known.
    task automatic read_outputs(input string when);
        logic [9:0] bits;
        int count;
        bits = {cal, trim_sign, trim_mag, done};
        count = 0;
        for (int i = 0; i < 10; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
        reads++;
        if (count > 0) begin
            unknown_outputs += count;
            $display("UNKNOWN %s: cal %b trim_sign %b trim_mag %b done %b", when, cal, trim_sign, trim_mag, done);
        end
    endtask

    task automatic read_cycles(input int cycles, input string when);
        repeat (cycles) begin
            @(posedge clk);
            #(0.2 * PERIOD);
            read_outputs(when);
            #(0.5 * PERIOD);
            read_outputs(when);
        end
    endtask

    task automatic wait_ns(input real time_ns, input string when);
        for (int i = 0; i < 10; i++) begin
            #(time_ns / 10);
            read_outputs(when);
        end
    endtask

    task automatic start_clock();
        running = 1'b1;
    endtask

    // stops with clk low
    task automatic stop_clock();
        @(negedge clk);
        running = 1'b0;
    endtask

    initial begin
        // power-up, clock still: reset asserted and released, then the clock starts
        #1 rst_n = 1'b0;
        wait_ns(20.0, "power-up, reset held, clock still");
        rst_n = 1'b1;
        wait_ns(20.0, "power-up, released, clock still");
        start_clock();
        read_cycles(200, "power-up, clock started after release");

        // clock running: assert mid-cycle, hold, release mid-cycle
        #(0.3 * PERIOD) rst_n = 1'b0;
        wait_ns(1.0, "asserted, clock running");
        read_cycles(4, "held, clock running");
        #(0.1 * PERIOD) rst_n = 1'b1;
        wait_ns(1.0, "released, clock running");
        read_cycles(60, "searching, clock running");

        // mid-search, clock stopped: assert, release, then restart the clock
        stop_clock();
        #1 rst_n = 1'b0;
        wait_ns(20.0, "asserted mid-search, clock still");
        rst_n = 1'b1;
        wait_ns(20.0, "released mid-search, clock still");
        start_clock();
        read_cycles(200, "clock restarted after release");

        // after done, clock still: assert, then release
        stop_clock();
        #1 rst_n = 1'b0;
        wait_ns(20.0, "asserted after done, clock still");
        rst_n = 1'b1;
        wait_ns(20.0, "released after done, clock still");

        // clock started while reset is held
        #1 rst_n = 1'b0;
        wait_ns(5.0, "asserted, clock still");
        start_clock();
        read_cycles(4, "held, clock started");
        #(0.6 * PERIOD) rst_n = 1'b1;
        read_cycles(200, "released, clock running");

        $display("reads = %0d", reads);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
