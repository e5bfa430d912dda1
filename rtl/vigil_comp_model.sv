`timescale 1ns/1ps

// vigil_comp_model: real-number model of the VIGIL-COMP comparator.
// On each rising clk edge it compares the input difference with its trip point,
// which is the input-referred offset plus the trim, and adds a seeded Gaussian
// noise sample. The decision reaches outp and outn after a delay that grows with
// the log of the inverse overdrive. While cal is high the input is shorted to
// the common mode, as in the follower cells, and the DAC is in its search state.
//
// Trim transfer. The DAC puts v_aux = sign * lsb * (sum(bit_k * weight_k) + half)
// across the auxiliary gates, where half is dac_weight_half while cal is low (the
// DAC's half unit joins the bus) and 0 during the search. The auxiliary pair
// compresses it as vc * tanh(v_aux / vc), and the preamp refers it to the input
// through the main pair and the followers:
//   v_trim = -(gm_ratio / follower_gain) * vc * tanh(v_aux / vc)
//   v_trip = vos + v_trim
// Decision delay against the overdrive v_od = v_in - v_trip + noise:
//   t_d = t0 + tau * ln(vswing / (decision_gain * |v_od|)), never below t0
// where decision_gain is the front end's gain when the latch fires, which the
// preamp reaches from zero after the equalizer opens.
//
// The parameters come from a file of "name value" lines (volts, seconds as ns)
// named by +vigil_params=PATH or loaded with load_params(); every name below
// must be given once. A bench can change one later with set_param().
module vigil_comp_model (
    input  real        inp,
    input  real        inn,
    input  logic       clk,
    input  logic       cal,        // 1 shorts the input to the common mode and drops the half unit
    input  logic       trim_sign,  // 1 raises the trip point
    input  logic [6:0] trim_mag,
    output logic       outp,
    output logic       outn
);

    // parameters, from a block simulation at one corner each
    real vos_v;           // input-referred offset at code 0 (core driven by the shift cell and DAC)
    real lsb_v;           // DAC output difference per unit of positive code (DAC alone)
    real dac_weight [7];  // weight of each magnitude bit in units (DAC alone)
    real dac_weight_half; // weight of the half unit on the bus while cal is low (DAC alone)
    real gm_ratio;        // auxiliary to main pair transconductance, signed (preamp alone)
    real vc_v;            // compression voltage of the auxiliary pair (preamp alone)
    real follower_gain;   // differential gain of the shift cell (shift cell alone)
    real preamp_gain;     // differential gain of the preamp (preamp alone)
    real decision_gain;   // front-end gain 0.2 ns after the rising clock edge (whole front end)
    real noise_v;         // input-referred rms noise (the noise bench's parts)
    real t0_ns;           // decision delay at large overdrive (the same core)
    real tau_ns;          // regeneration time constant (the same core)
    real vswing_v;        // output swing that ends a decision
    integer seed;         // noise seed

    localparam int COUNT = 20;
    bit given [COUNT];
    string names [COUNT] = '{"vos_v", "lsb_v", "dac_weight_0", "dac_weight_1", "dac_weight_2",
                             "dac_weight_3", "dac_weight_4", "dac_weight_5", "dac_weight_6",
                             "dac_weight_half", "gm_ratio", "vc_v", "follower_gain", "preamp_gain",
                             "decision_gain", "noise_v", "t0_ns", "tau_ns", "vswing_v", "seed"};

    task automatic set_param(input string name, input real value);
        int index;
        index = -1;
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) index = i;
        if (index < 0) $fatal(1, "vigil_comp_model: unknown parameter %s", name);
        case (index)
            0:  vos_v = value;
            1:  lsb_v = value;
            2, 3, 4, 5, 6, 7, 8: dac_weight[index - 2] = value;
            9:  dac_weight_half = value;
            10: gm_ratio = value;
            11: vc_v = value;
            12: follower_gain = value;
            13: preamp_gain = value;
            14: decision_gain = value;
            15: noise_v = value;
            16: t0_ns = value;
            17: tau_ns = value;
            18: vswing_v = value;
            19: seed = integer'(value);
        endcase
        given[index] = 1'b1;
    endtask

    task automatic load_params(input string path);
        int file, count;
        string line, name, extra;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "vigil_comp_model: cannot open %s", path);
        for (int i = 0; i < COUNT; i++) given[i] = 1'b0;
        while ($fgets(line, file)) begin
            // blank lines and # notes are skipped
            count = $sscanf(line, "%s", name);
            if (count == 1 && name.substr(0, 0) != "#") begin
                count = $sscanf(line, "%s %f %s", name, value, extra);
                if (count != 2) $fatal(1, "vigil_comp_model: unreadable line in %s: %s", path, line);
                set_param(name, value);
            end
        end
        $fclose(file);
        for (int i = 0; i < COUNT; i++)
            if (!given[i]) $fatal(1, "vigil_comp_model: %s has no %s", path, names[i]);
        if (follower_gain <= 0.0 || preamp_gain <= 0.0 || decision_gain <= 0.0 || vc_v <= 0.0 || vswing_v <= 0.0
            || tau_ns < 0.0 || t0_ns < 0.0 || noise_v < 0.0)
            $fatal(1, "vigil_comp_model: a gain, vc_v, vswing_v, a delay or noise_v in %s is out of range", path);
    endtask

    // trim transfer
    function automatic real dac_voltage(input logic sign, input logic [6:0] magnitude, input logic search);
        real units;
        units = search ? 0.0 : dac_weight_half;
        for (int k = 0; k < 7; k++)
            if (magnitude[k]) units += dac_weight[k];
        return (sign ? 1.0 : -1.0) * lsb_v * units;
    endfunction

    function automatic real tanh(input real x);
        real e;
        e = $exp(-2.0 * ((x < 0.0) ? -x : x));
        return ((x < 0.0) ? -1.0 : 1.0) * (1.0 - e) / (1.0 + e);
    endfunction

    function automatic real trim_voltage(input logic sign, input logic [6:0] magnitude, input logic search);
        return -(gm_ratio / follower_gain) * vc_v * tanh(dac_voltage(sign, magnitude, search) / vc_v);
    endfunction

    function automatic real trip_point(input logic sign, input logic [6:0] magnitude, input logic search);
        return vos_v + trim_voltage(sign, magnitude, search);
    endfunction

    // decision delay
    function automatic real delay_ns(input real overdrive);
        real drive;
        drive = decision_gain * ((overdrive < 0.0) ? -overdrive : overdrive);
        if (drive >= vswing_v) return t0_ns;
        if (drive < vswing_v * 1e-12) drive = vswing_v * 1e-12;
        return t0_ns + tau_ns * $ln(vswing_v / drive);
    endfunction

    // seeded Gaussian sample, Box-Muller on the simulator's seeded generator
    function automatic real gaussian();
        real u1, u2;
        u1 = (real'($unsigned($random(seed)) % 32'd16777216) + 0.5) / 16777216.0;
        u2 = (real'($unsigned($random(seed)) % 32'd16777216) + 0.5) / 16777216.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    string path;
    initial begin
        outp = 1'b0;
        outn = 1'b1;
        if ($value$plusargs("vigil_params=%s", path)) load_params(path);
    end

    // A decision still resolving when the next evaluation starts is dropped, so
    // an older decision never lands after a newer one at tiny overdrive.
    int evaluation = 0;
    task automatic resolve(input int number, input logic decision, input real wait_ns);
        #(wait_ns);
        if (number == evaluation) begin
            outp = decision;
            outn = !decision;
        end
    endtask

    // one decision a rising edge
    real overdrive;
    always @(posedge clk) begin
        overdrive = (cal ? 0.0 : inp - inn) - trip_point(trim_sign, trim_mag, cal) + noise_v * gaussian();
        evaluation++;
        fork
            resolve(evaluation, overdrive > 0.0, delay_ns(overdrive));
        join_none
    end

endmodule
