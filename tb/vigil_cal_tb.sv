`timescale 1ns/1ps

// Self-checking testbench of vigil_cal in its loop with vigil_comp_model
module vigil_cal_tb;

    localparam real PERIOD     = 5.0;  // ns, 200 MHz
    localparam int  CAL_LIMIT  = 160;  // cycles from reset release to done
    localparam int  GIVE_UP    = 400;  // a search still running here has hung
    localparam int  FIRST_STEP = 3;    // first edge of the sign step after release
    localparam int  STEP_EDGES = 19;   // 3 discarded decisions and 16 votes
    localparam int  DISCARDS   = 3;
    localparam int  VOTES      = 16;
    localparam int  STEPS      = 8;    // sign, then bits 6 down to 0
    localparam int  BUDGET     = 400000;  // clk cycles for the whole run

    // clock, reset, input
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    real  inp = 0.3;
    real  inn = 0.3;

    always #(PERIOD / 2) clk = !clk;

    // comparator and its decision flop
    logic outp, outn, flop;
    logic cal, trim_sign, done;
    logic [6:0] trim_mag;

    vigil_comp_model model (
        .inp(inp), .inn(inn), .clk(clk), .cal(cal),
        .trim_sign(trim_sign), .trim_mag(trim_mag),
        .outp(outp), .outn(outn)
    );

    always @(negedge clk) flop <= outp;

    // scripted votes in place of the flop
    logic scripted = 1'b0;
    logic script_dec = 1'b0;
    logic dec;

    assign dec = scripted ? script_dec : flop;

    // Clock gate as in the macro, the enable latched while clk is low. The model
    // reads the code on the same edge that the controller changes it, and sees
    // the old code because the controller's flops update in the NBA region.
    // bypass feeds clk straight to the controller, to try its own hold after done.
    logic gate_open;
    logic bypass = 1'b0;
    logic clk_cal;

    always @(clk or cal) if (!clk) gate_open = cal;
    assign clk_cal = bypass ? clk : (clk & gate_open);

    vigil_cal dut (
        .clk(clk_cal), .rst_n(rst_n), .dec(dec),
        .cal(cal), .trim_sign(trim_sign), .trim_mag(trim_mag), .done(done)
    );

    // rising clk edges since reset release
    int edges;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;

    // bookkeeping
    int    failures = 0;
    int    checks = 0;
    string name;

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %s: %s", name, message);
        end
    endtask

    int total = 0;

    always @(posedge clk) begin
        total++;
        if (total > BUDGET) $fatal(1, "vigil_cal_tb: no end after %0d cycles, in case %s", BUDGET, name);
    end

    // Icarus 13 gives $isunknown of a concatenation as 1 even for known bits,
    // so every bit is compared here.
    function automatic bit unknown(input logic [7:0] value);
        for (int i = 0; i < 8; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) return 1'b1;
        return 1'b0;
    endfunction

    // trim transfer of the model
    function automatic real trip(input logic sign, input int magnitude);
        return model.trip_point(sign, 7'(magnitude), 1'b1);
    endfunction

    function automatic real step_max(input logic sign);
        real largest, size;
        largest = 0.0;
        for (int m = 0; m < 127; m++) begin
            size = trip(sign, m + 1) - trip(sign, m);
            if (size < 0.0) size = -size;
            if (size > largest) largest = size;
        end
        return largest;
    endfunction

    // offset at which the search of the given sign must end on code m:
    // the middle of the interval where code m holds and m + 1 flips
    function automatic real offset_for(input logic sign, input int magnitude);
        real low, high;
        low  = model.trim_voltage(sign, 7'(magnitude), 1'b1);
        high = model.trim_voltage(sign, 7'(magnitude + 1), 1'b1);
        return -(low + high) / 2.0;
    endfunction

    // scripted votes
    int script_ones [STEPS];
    int script_layout [STEPS];

    function automatic logic vote_bit(input int ones, input int layout, input int slot);
        case (layout)
            0:       return slot < ones;
            1:       return slot >= VOTES - ones;
            default: return ((slot + 1) * ones) / VOTES != (slot * ones) / VOTES;
        endcase
    endfunction

    // Discarded and synchroniser cycles carry the value that would move the
    // count across the threshold if the controller counted them.
    function automatic logic script_vote(input int edge_number);
        int index, step, slot;
        if (edge_number < FIRST_STEP) return script_ones[0] <= VOTES / 2;
        index = edge_number - FIRST_STEP;
        step  = index / STEP_EDGES;
        slot  = index % STEP_EDGES;
        if (step >= STEPS) return 1'($urandom);
        if (slot < DISCARDS) return script_ones[step] <= VOTES / 2;
        return vote_bit(script_ones[step], script_layout[step], slot - DISCARDS);
    endfunction

    always @(negedge clk) if (scripted) script_dec <= script_vote(edges + 1);

    // search rule on the scripted counts: sign from more than 8 ones,
    // a bit cleared when 8 or more votes of 16 leave the sign's side
    function automatic logic flipped_by(input logic sign, input int ones);
        return sign ? (ones <= VOTES / 2) : (ones >= VOTES / 2);
    endfunction

    function automatic logic [7:0] script_trial(input int step);
        logic sign;
        logic [6:0] kept;
        if (step == 0) return 8'd0;
        sign = script_ones[0] > VOTES / 2;
        kept = 7'd0;
        for (int s = 1; s < step; s++)
            if (!flipped_by(sign, script_ones[s])) kept[7 - s] = 1'b1;
        kept[7 - step] = 1'b1;
        return {sign, kept};
    endfunction

    function automatic logic [7:0] script_result();
        logic [7:0] code;
        if (script_ones[0] > VOTES / 2) code = 8'h80;
        else                            code = 8'h00;
        for (int s = 1; s < STEPS; s++)
            if (!flipped_by(code[7], script_ones[s])) code[7 - s] = 1'b1;
        return code;
    endfunction

    // the code the controller shows while the votes of each step are counted
    logic checking_trials = 1'b0;
    int   trial_misses;

    always @(negedge clk) begin
        int index, step, slot;
        if (checking_trials && edges + 1 >= FIRST_STEP) begin
            index = edges + 1 - FIRST_STEP;
            step  = index / STEP_EDGES;
            slot  = index % STEP_EDGES;
            if (step < STEPS && (slot == DISCARDS || slot == STEP_EDGES - 1)
                && {trim_sign, trim_mag} !== script_trial(step)) begin
                trial_misses++;
                if (trial_misses <= 3)
                    check(1'b0, $sformatf("step %0d, edge %0d: code %b_%b while voting, expected %b",
                                          step, edges + 1, trim_sign, trim_mag, script_trial(step)));
            end
        end
    end

    // reset and calibration
    task automatic check_reset_state(input string when);
        check(cal === 1'b1 && done === 1'b0 && trim_sign === 1'b0 && trim_mag === 7'd0,
              $sformatf("%s: cal %b done %b code %b_%b, expected cal 1, done 0, code 0",
                        when, cal, done, trim_sign, trim_mag));
    endtask

    task automatic assert_reset();
        @(posedge clk);
        #(0.3 * PERIOD);
        rst_n = 1'b0;
        #0.1;
        check_reset_state("reset asserted");
    endtask

    // Counts rising clk edges from release; done must come by CAL_LIMIT and
    // cal must fall on the edge that raises done, never before.
    task automatic release_and_wait(output int cycles);
        bit early;
        repeat (3) @(posedge clk);
        #(0.45 * PERIOD);
        rst_n = 1'b1;
        cycles = 0;
        early = 1'b0;
        forever begin
            @(posedge clk);
            cycles++;
            #(0.2 * PERIOD);
            if (done === 1'b1) break;
            if (!early && !(cal === 1'b1 && done === 1'b0)) begin
                early = 1'b1;
                check(1'b0, $sformatf("cycle %0d: cal %b done %b during the search", cycles, cal, done));
            end
            if (cycles >= GIVE_UP) break;
        end
        check(done === 1'b1, $sformatf("done still low %0d cycles after reset release", cycles));
        check(cycles <= CAL_LIMIT, $sformatf("done after %0d cycles, limit %0d", cycles, CAL_LIMIT));
        check(cal === 1'b0, $sformatf("cal %b on the cycle done rose", cal));
    endtask

    task automatic calibrate(output int cycles);
        assert_reset();
        release_and_wait(cycles);
    endtask

    // End code against the search rule on the noise-free model. The kept side
    // is trip < 0 for sign 1 (votes of 1) and trip >= 0 for sign 0, and the
    // next code up must leave it. Beyond the trim range the code is full scale.
    task automatic check_code(input real tolerance);
        real vos, residual, following, step, reach;
        logic sign;
        int magnitude;
        sign = trim_sign;
        magnitude = trim_mag;
        vos = trip(1'b0, 0);
        if (unknown({trim_sign, trim_mag})) begin
            check(1'b0, $sformatf("end code %b_%b is unknown", trim_sign, trim_mag));
            return;
        end
        check(sign === (vos < 0.0), $sformatf("sign %b for an offset of %.4f mV", sign, vos * 1e3));
        if (sign !== (vos < 0.0)) return;
        residual = trip(sign, magnitude);
        check(sign ? residual < 0.0 : residual >= 0.0,
              $sformatf("code %b_%0d leaves the trip point at %.4f mV, on the flipped side",
                        sign, magnitude, residual * 1e3));
        if (magnitude < 127) begin
            following = trip(sign, magnitude + 1);
            check(sign ? following >= 0.0 : following < 0.0,
                  $sformatf("code %b_%0d ends short: %0d still gives %.4f mV",
                            sign, magnitude, magnitude + 1, following * 1e3));
        end
        step  = step_max(sign);
        reach = model.trim_voltage(sign, 7'd127, 1'b1);
        if ((vos < 0.0 ? -vos : vos) <= (reach < 0.0 ? -reach : reach))
            check(residual <= step + tolerance && residual >= -step - tolerance,
                  $sformatf("residual %.4f mV beyond one step of %.4f mV", residual * 1e3, step * 1e3));
        else
            check(magnitude == 127, $sformatf("code %b_%0d for an offset beyond the trim range",
                                              sign, magnitude));
    endtask

    // noisy votes: the noise-free residual must stay within a step and one noise sigma
    task automatic check_noisy(input real vos);
        real residual, bound;
        residual = trip(trim_sign, trim_mag);
        bound = step_max(trim_sign) + model.noise_v;
        if (unknown({trim_sign, trim_mag})) begin
            check(1'b0, $sformatf("end code %b_%b is unknown", trim_sign, trim_mag));
            return;
        end
        if (vos > 1e-3 || vos < -1e-3)
            check(trim_sign === (vos < 0.0), $sformatf("sign %b for an offset of %.4f mV", trim_sign, vos * 1e3));
        check(residual <= bound && residual >= -bound,
              $sformatf("code %b_%0d leaves %.4f mV, more than %.4f mV", trim_sign, trim_mag,
                        residual * 1e3, bound * 1e3));
    endtask

    task automatic model_case(input string label, input real vos);
        int cycles;
        name = label;
        model.set_param("vos_v", vos);
        calibrate(cycles);
        check_code(0.0);
    endtask

    // takes script_ones and script_layout as set by the caller
    task automatic script_case(input string label);
        int cycles;
        logic [7:0] expected;
        name = label;
        expected = script_result();
        scripted = 1'b1;
        trial_misses = 0;
        checking_trials = 1'b1;
        calibrate(cycles);
        checking_trials = 1'b0;
        check({trim_sign, trim_mag} === expected,
              $sformatf("end code %b_%b, the votes give %b_%b", trim_sign, trim_mag, expected[7], expected[6:0]));
        scripted = 1'b0;
    endtask

    // held code: reads every cycle, whatever dec does
    task automatic check_hold(input int cycles, input logic [7:0] code, input string how);
        int misses;
        misses = 0;
        repeat (cycles) begin
            @(posedge clk);
            #(0.2 * PERIOD);
            if (!({trim_sign, trim_mag} === code && done === 1'b1 && cal === 1'b0)) begin
                misses++;
                if (misses == 1)
                    check(1'b0, $sformatf("%s: code %b_%b cal %b done %b after done, held code %b",
                                          how, trim_sign, trim_mag, cal, done, code));
            end
        end
        check(misses == 0, $sformatf("%s: %0d of %0d cycles off the held code", how, misses, cycles));
    endtask

    // reset at a given edge after release, then a fresh search at a new offset
    task automatic reset_case(input string label, input real first, input real second,
                              input int at_edge, input real low_ns);
        int cycles;
        name = label;
        model.set_param("vos_v", first);
        assert_reset();
        repeat (2) @(posedge clk);
        #(0.45 * PERIOD);
        rst_n = 1'b1;
        wait (edges == at_edge);
        #(0.37 * PERIOD);
        rst_n = 1'b0;
        #0.1;
        check_reset_state($sformatf("reset at edge %0d", at_edge));
        model.set_param("vos_v", second);
        #(low_ns - 0.1);
        rst_n = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < GIVE_UP) begin
            @(posedge clk);
            cycles++;
            #(0.2 * PERIOD);
            if (done !== 1'b1)
                check(cal === 1'b1, $sformatf("cal %b during the search after the second reset", cal));
        end
        check(done === 1'b1 && cycles <= CAL_LIMIT,
              $sformatf("done %b after %0d cycles from the second release", done, cycles));
        check_code(0.0);
    endtask

    // cases
    real fixed [14] = '{0.05e-3, -0.05e-3, 0.3e-3, -0.3e-3, 1.0e-3, -1.0e-3, 3.7e-3, -3.7e-3,
                                   12.3e-3, -12.3e-3, 25.0e-3, -25.0e-3, 32.0e-3, -32.0e-3};
    real beyond [4] = '{40e-3, -40e-3, 300e-3, -300e-3};
    real uneven [7] = '{1.02, 1.97, 4.05, 7.9, 16.1, 31.8, 64.3};
    real noisy [6]  = '{-17.3e-3, -0.9e-3, 0.05e-3, 0.2e-3, 4.4e-3, 29.0e-3};

    string path;
    int    cycles;
    logic [7:0] held;

    initial begin
        if (!$value$plusargs("logic_params=%s", path))
            $fatal(1, "vigil_cal_tb: give the model's parameters with +logic_params=PATH");
        model.load_params(path);
        model.set_param("noise_v", 0.0);
        #1;

        // every code of both signs, from the middle of its interval
        for (int m = 0; m < 127; m++) begin
            model_case($sformatf("sweep sign 1 code %0d", m), offset_for(1'b1, m));
            model_case($sformatf("sweep sign 0 code %0d", m), offset_for(1'b0, m));
        end

        // fixed offsets and zero
        foreach (fixed[i]) model_case($sformatf("offset %.2f mV", fixed[i] * 1e3), fixed[i]);
        model_case("zero offset", 0.0);
        check(trim_sign === 1'b0 && trim_mag === 7'd0,
              $sformatf("end code %b_%b, expected 0 with sign 0", trim_sign, trim_mag));

        // offset exactly at the trip point of a code
        for (int m = 1; m < 128; m += 21) begin
            model_case($sformatf("trip point at code -%0d exactly", m), -model.trim_voltage(1'b1, 7'(m), 1'b1));
            model_case($sformatf("trip point at code +%0d exactly", m), -model.trim_voltage(1'b0, 7'(m), 1'b1));
        end

        // beyond the trim range: full scale of the offset's sign
        foreach (beyond[i]) begin
            model_case($sformatf("offset %.1f mV, beyond the range", beyond[i] * 1e3), beyond[i]);
            check(trim_sign === (beyond[i] < 0.0) && trim_mag === 7'd127,
                  $sformatf("end code %b_%b, expected full scale of sign %b", trim_sign, trim_mag, beyond[i] < 0.0));
        end

        // uneven but monotonic DAC weights
        foreach (uneven[k]) model.set_param($sformatf("dac_weight_%0d", k), uneven[k]);
        for (int m = 0; m < 127; m += 9) begin
            model_case($sformatf("uneven DAC, sign 1 code %0d", m), offset_for(1'b1, m));
            model_case($sformatf("uneven DAC, sign 0 code %0d", m), offset_for(1'b0, m));
        end
        for (int k = 0; k < 7; k++) model.set_param($sformatf("dac_weight_%0d", k), real'(1 << k));

        // scripted votes: exact ties of 8 and the counts beside them
        script_ones = '{8, 8, 9, 7, 8, 0, 16, 8};
        script_layout = '{0, 1, 2, 0, 1, 2, 0, 1};
        script_case("tie at the sign step");
        script_ones = '{9, 8, 9, 7, 16, 0, 9, 8};
        script_layout = '{1, 0, 1, 2, 0, 1, 1, 2};
        script_case("ties with sign 1");
        script_ones = '{7, 8, 7, 9, 8, 0, 7, 8};
        script_layout = '{0, 2, 1, 0, 1, 0, 1, 0};
        script_case("ties with sign 0");
        script_ones = '{9, 9, 9, 9, 9, 9, 9, 9};
        script_layout = '{1, 1, 1, 1, 1, 1, 1, 1};
        script_case("9 of 16 every step");
        script_ones = '{7, 7, 7, 7, 7, 7, 7, 7};
        script_layout = '{1, 1, 1, 1, 1, 1, 1, 1};
        script_case("7 of 16 every step");
        script_ones = '{16, 8, 8, 8, 8, 8, 8, 8};
        script_layout = '{0, 1, 2, 0, 1, 2, 0, 1};
        script_case("sign 1, a tie every bit");
        script_ones = '{0, 8, 8, 8, 8, 8, 8, 8};
        script_layout = '{2, 1, 0, 2, 1, 0, 2, 1};
        script_case("sign 0, a tie every bit");
        script_ones = '{16, 16, 16, 16, 16, 16, 16, 16};
        script_layout = '{0, 0, 0, 0, 0, 0, 0, 0};
        script_case("unanimous, keep every bit");

        // noisy votes, fixed seeds
        model.set_param("noise_v", 0.18e-3);
        foreach (noisy[i]) begin
            name = $sformatf("noise 0.18 mV, offset %.2f mV, seed %0d", noisy[i] * 1e3, 101 + i);
            model.set_param("seed", 101 + i);
            model.set_param("vos_v", noisy[i]);
            calibrate(cycles);
            check_noisy(noisy[i]);
        end
        model.set_param("noise_v", 0.0);

        // reset during the search, at the last edge before done, after done, and short
        reset_case("reset in the sign step",    10e-3,  -7.1e-3, 10,  10.0);
        reset_case("reset in the bit search",  -20e-3,  3.3e-3,  80,  10.0);
        reset_case("reset at edge 154",         5e-3,   -5e-3,   154, 10.0);
        reset_case("reset after done",         -5e-3,   14e-3,   400, 10.0);
        reset_case("reset pulse of 1 ns",       21e-3,  -0.7e-3, 60,  1.0);

        // code held after done, gated and with the controller's clock running
        name = "held after done, gate closed";
        model.set_param("vos_v", -11.9e-3);
        calibrate(cycles);
        check_code(0.0);
        held = {trim_sign, trim_mag};
        inp = 0.3 + 2e-3;
        check_hold(300, held, "input at +2 mV");
        inp = 0.3 - 30e-3;
        check_hold(300, held, "input at -30 mV");
        inp = 0.3;

        name = "held after done, clock running, votes at random";
        bypass = 1'b1;
        script_ones = '{0, 0, 0, 0, 0, 0, 0, 0};
        scripted = 1'b1;
        check_hold(2000, held, "scripted random votes");
        scripted = 1'b0;
        model.set_param("vos_v", 9e-3);
        check_hold(500, held, "offset moved to +9 mV");
        bypass = 1'b0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
