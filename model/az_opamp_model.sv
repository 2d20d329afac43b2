`timescale 1ns / 1ps

module az_opamp_model (
    input  logic clk,        // phase A while high
    input  logic en,
    input  logic preset,
    input  real  injection,  // V, bench source in series with the main non-inverting input
    input  real  signal,     // V, bridge signal of the channel
    input  logic arm,
    output real  offset,     // V, input-referred error of the gain-of-100 channel, per clock period
    output logic clip
);

    // the clock generator takes en in the dead time after each clk edge
    localparam real DEAD_TIME_NS = 100.0;
    localparam int GAIN_POINTS = 9;
    localparam real GAIN_STEP = 25e-3;
    localparam real CHANNEL_GAIN = 100.0;

    typedef enum logic [1:0] {HOLD, PHASE_A, PHASE_B, FROZEN} phase_t;

    // parameters, from the file named by +model_parameters
    real alpha_m, alpha_n;
    real null_gain_db [GAIN_POINTS];
    real injection_m, injection_n;
    real share_m, share_n;
    real offset_m, offset_n;
    real decay_a, decay_b;
    real vref;
    real trip_high, release_high, trip_low, release_low, out_high, out_low;

    // hold nodes against their dummies, and nout, all relative to vhold
    real vcm, vcn, nout;
    phase_t phase;
    real first_half;

    // output of the channel, its clip, the freeze of phase B and its unwinding
    real out;
    logic clip_high = 1'b0;
    logic clip_low = 1'b0;
    logic frozen;
    logic unwind_master, unwind;
    bit loaded = 1'b0;

    // parameter file

    localparam int PARAMETER_COUNT = 26;
    string parameter_names [PARAMETER_COUNT] = '{
        "alpha_m", "alpha_n",
        "null_gain_m100_db", "null_gain_m75_db", "null_gain_m50_db", "null_gain_m25_db", "null_gain_0_db",
        "null_gain_p25_db", "null_gain_p50_db", "null_gain_p75_db", "null_gain_p100_db",
        "injection_m_uv", "injection_n_uv", "share_m", "share_n", "offset_m_uv", "offset_n_uv",
        "decay_a", "decay_b", "vref_v", "trip_high_v", "release_high_v", "trip_low_v", "release_low_v",
        "out_high_v", "out_low_v"};

    real values [PARAMETER_COUNT];
    bit given [PARAMETER_COUNT];

    function automatic int parameter_index(string name);
        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (parameter_names[i] == name) return i;
        return -1;
    endfunction

    function automatic bit is_blank(string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 0;
        return 1;
    endfunction

    task automatic read_parameters();
        string path, line, name, rest;
        real value;
        int file, count, index, number;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "az_opamp_model: no +model_parameters=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "az_opamp_model: cannot open %s", path);

        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            if (is_blank(line) || line[0] == "#") continue;
            name = "";
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2)
                $fatal(1, "az_opamp_model: %s line %0d is not 'name value': %s", path, number, line);
            if (value != value || value - value != 0.0)
                $fatal(1, "az_opamp_model: %s line %0d has no finite value: %s", path, number, line);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "az_opamp_model: %s line %0d names an unknown parameter %s", path, number, name);
            if (given[index])
                $fatal(1, "az_opamp_model: %s line %0d repeats %s", path, number, name);
            values[index] = value;
            given[index] = 1;
        end
        $fclose(file);

        for (int i = 0; i < PARAMETER_COUNT; i++)
            if (!given[i])
                $fatal(1, "az_opamp_model: %s lacks %s", path, parameter_names[i]);

        alpha_m = values[0];
        alpha_n = values[1];
        for (int i = 0; i < GAIN_POINTS; i++)
            null_gain_db[i] = values[2 + i];
        injection_m = 1e-6 * values[11];
        injection_n = 1e-6 * values[12];
        share_m = values[13];
        share_n = values[14];
        offset_m = 1e-6 * values[15];
        offset_n = 1e-6 * values[16];
        decay_a = values[17];
        decay_b = values[18];
        vref = values[19];
        trip_high = values[20];
        release_high = values[21];
        trip_low = values[22];
        release_low = values[23];
        out_high = values[24];
        out_low = values[25];

        if (alpha_m <= 0.0 || alpha_n <= 0.0)
            $fatal(1, "az_opamp_model: %s gives a ratio alpha that is not positive", path);
        for (int i = 0; i < GAIN_POINTS; i++)
            if (null_gain_db[i] <= 0.0)
                $fatal(1, "az_opamp_model: %s gives a null gain of %g dB", path, null_gain_db[i]);
        if (share_m < 0.0 || share_m >= 1.0 || share_n < 0.0 || share_n >= 1.0)
            $fatal(1, "az_opamp_model: %s gives a sharing ratio outside 0 to 1", path);
        if (decay_a < 0.0 || decay_a >= 1.0 || decay_b < 0.0 || decay_b >= 1.0)
            $fatal(1, "az_opamp_model: %s gives a per-phase decay outside 0 to 1", path);
        if (!(out_low <= trip_low && trip_low <= release_low && release_low < vref && vref < release_high
              && release_high <= trip_high && trip_high <= out_high))
            $fatal(1, "az_opamp_model: %s gives clip levels out of order", path);
    endtask

    // null amplifier, static transfer over its output span

    function automatic real knot(int i);
        return GAIN_STEP * (i - (GAIN_POINTS - 1) / 2);
    endfunction

    // 1/A, linear between the measured levels and constant beyond the ends
    function automatic real inverse_gain(real level);
        int i;
        if (level <= knot(0)) return 10.0 ** (-null_gain_db[0] / 20.0);
        if (level >= knot(GAIN_POINTS - 1)) return 10.0 ** (-null_gain_db[GAIN_POINTS - 1] / 20.0);
        i = 0;
        while (level > knot(i + 1)) i++;
        return 10.0 ** (-null_gain_db[i] / 20.0)
            + (10.0 ** (-null_gain_db[i + 1] / 20.0) - 10.0 ** (-null_gain_db[i] / 20.0))
            * (level - knot(i)) / GAIN_STEP;
    endfunction

    // input that holds nout at level: the integral of 1/A from 0, exact by trapezoids since 1/A is linear
    // within each segment
    function automatic real null_input(real level);
        real low, high, from, to, sum;
        low = level < 0.0 ? level : 0.0;
        high = level < 0.0 ? 0.0 : level;
        sum = 0.0;
        for (int i = -1; i < GAIN_POINTS; i++) begin
            from = i < 0 ? low : knot(i);
            to = i == GAIN_POINTS - 1 ? high : knot(i + 1);
            if (from < low) from = low;
            if (to > high) to = high;
            if (to > from)
                sum += (to - from) * (inverse_gain(from) + inverse_gain(to)) / 2;
        end
        return level < 0.0 ? -sum : sum;
    endfunction

    // nout for a given input, held within the measured span
    function automatic real null_output(real input_voltage);
        real low, high, middle;
        low = -GAIN_STEP * (GAIN_POINTS - 1) / 2;
        high = -low;
        if (input_voltage <= null_input(low)) return low;
        if (input_voltage >= null_input(high)) return high;
        repeat (100) begin
            middle = (low + high) / 2;
            if (null_input(middle) < input_voltage) low = middle;
            else high = middle;
        end
        return (low + high) / 2;
    endfunction

    // loops

    function automatic real main_error(real hold);
        return injection + offset_m + hold / alpha_m;
    endfunction

    function automatic real null_error(real hold);
        return offset_n - hold / alpha_n;
    endfunction

    // hold level at which out reaches a given level, with the loop closed through the gain of 100
    function automatic real level_hold(real level);
        return alpha_m * ((level - vref) / CHANNEL_GAIN - signal - injection - offset_m);
    endfunction

    // While out is clipped, the error that the channel shows, and that the null amplifier senses in phase B,
    // is that of the hold level at which out reaches the rail, whatever the hold.
    function automatic real seen_hold(real hold);
        real low, high;
        low = level_hold(out_low);
        high = level_hold(out_high);
        if (hold > high) return high;
        if (hold < low) return low;
        return hold;
    endfunction

    function automatic real channel_error(real hold);
        return main_error(seen_hold(hold));
    endfunction

    function automatic real within_span(real hold);
        if (hold > knot(GAIN_POINTS - 1)) return knot(GAIN_POINTS - 1);
        if (hold < knot(0)) return knot(0);
        return hold;
    endfunction

    // phase A settles where nout on Cn equals the null amplifier's own output: null_input(v) = null_error(v)
    function automatic real phase_a_target();
        real low, high, middle;
        low = -1.0;
        high = 1.0;
        repeat (100) begin
            middle = (low + high) / 2;
            if (null_input(middle) < null_error(middle)) low = middle;
            else high = middle;
        end
        return (low + high) / 2;
    endfunction

    // phase B settles where the null amplifier senses -main_error: null_input(v) = null_error(vcn) - main_error(v)
    function automatic real phase_b_target();
        real low, high, middle;
        low = -1.0;
        high = 1.0;
        repeat (100) begin
            middle = (low + high) / 2;
            if (null_input(middle) + main_error(middle) < null_error(vcn)) low = middle;
            else high = middle;
        end
        return (low + high) / 2;
    endfunction

    // mean of an exponential settling over one phase, as a share of its start
    function automatic real settling_mean(real decay);
        if (decay <= 0.0) return 0.0;
        return (1.0 - decay) / -$ln(decay);
    endfunction

    // Phase B moves Cm at dV/dt = -(seen_hold(V) - V*) ln(1/d_B) a phase. Inside the clip levels this is the
    // settling by d_B, and while out is clipped Cm ramps at a steady rate, towards the levels or away from
    // them, and stops at the measured span. Gives Cm at the end and the mean of seen_hold over the phase.
    task automatic settle_phase_b(input real target, output real mean_hold);
        real rate, left, low, high, rail, time_to, decay;
        rate = -$ln(decay_b);
        low = level_hold(out_low);
        high = level_hold(out_high);
        left = 1.0;
        mean_hold = 0.0;

        // out clipped at the start
        if (vcm > high || vcm < low) begin
            rail = vcm > high ? high : low;
            if ((rail - vcm) * (target - rail) > 0.0) begin
                time_to = (vcm - rail) / (rate * (rail - target));
                if (time_to < 1.0) begin
                    mean_hold = time_to * rail;
                    vcm = rail;
                    left = 1.0 - time_to;
                end else begin
                    mean_hold = rail;
                    vcm += rate * (target - rail);
                    left = 0.0;
                end
            end else begin
                mean_hold = rail;
                vcm = within_span(vcm + rate * (target - rail));
                left = 0.0;
            end
        end

        // out inside the clipped levels, settling towards V* and clipped on the way if V* lies beyond them
        if (left > 0.0) begin
            time_to = left;
            if (target > high || target < low) begin
                rail = target > high ? high : low;
                time_to = $ln((vcm - target) / (rail - target)) / rate;
            end
            if (time_to < left) begin
                decay = decay_b ** time_to;
                mean_hold += time_to * (target + (vcm - target) * settling_mean(decay));
                left -= time_to;
                mean_hold += left * rail;
                vcm = within_span(rail + rate * (target - rail) * left);
            end else begin
                decay = decay_b ** left;
                mean_hold += left * (target + (vcm - target) * settling_mean(decay));
                vcm = target + decay * (vcm - target);
            end
        end
    endtask

    // output, clip with its hysteresis, and the freeze of phase B

    task automatic update_freeze();
        if (arm === 1'b1 && clip) begin
            frozen = 1'b1;
            if (phase == PHASE_B && !unwind) phase = FROZEN;
        end else if (phase == PHASE_A)
            frozen = 1'b0;
        if (!frozen) begin
            unwind_master = 1'b0;
            unwind = 1'b0;
        end
    endtask

    // At the end of a frozen phase B the null amplifier, still on the inputs, points the way that phase B
    // would move Cm. If that takes out off the rail that clip reports, the next phases B run with S3 closed.
    task automatic sample_unwind();
        logic null_up;
        null_up = phase_b_target() > seen_hold(vcm);
        unwind_master = clip_high ^ null_up;
    endtask

    task automatic update_clip();
        if (!loaded) return;
        out = vref + CHANNEL_GAIN * (signal + channel_error(vcm));
        if (out >= trip_high) clip_high = 1'b1;
        else if (out < release_high) clip_high = 1'b0;
        if (out <= trip_low) clip_low = 1'b1;
        else if (out > release_low) clip_low = 1'b0;
        clip = clip_high || clip_low;
        update_freeze();
    endtask

    // each phase in turn: its start, then its end and its mean error

    task automatic start_phase(phase_t next);
        phase = next;
        if (phase == PHASE_B && frozen && !unwind)
            phase = FROZEN;
        if (phase == PHASE_A)
            vcn += share_n * (nout - vcn);
        else if (phase == PHASE_B)
            vcm += share_m * (nout - vcm);
        update_freeze();
        if (phase == PHASE_A && frozen)
            unwind = unwind_master;
    endtask

    task automatic finish_phase(output real mean);
        real target, mean_hold;
        case (phase)
            PHASE_A: begin
                mean = channel_error(vcm);
                target = phase_a_target();
                vcn = target + decay_a * (vcn - target);
                nout = vcn;
                vcn += injection_n;
            end
            PHASE_B: begin
                target = phase_b_target();
                settle_phase_b(target, mean_hold);
                mean = main_error(mean_hold);
                nout = vcm;
                vcm += injection_m;
            end
            // S1 stays closed, so nout follows the error that the null amplifier senses with S3 open
            FROZEN: begin
                mean = channel_error(vcm);
                sample_unwind();
                nout = null_output(null_error(vcn) - channel_error(vcm));
            end
            default: begin
                mean = channel_error(vcm);
                nout = null_output(null_error(vcn));
            end
        endcase
        update_clip();
    endtask

    task automatic tie_holds();
        vcm = 0.0;
        vcn = 0.0;
        nout = null_output(null_error(vcn));
        update_clip();
    endtask

    initial begin
        read_parameters();
        phase = HOLD;
        first_half = 0.0;
        frozen = 1'b0;
        unwind_master = 1'b0;
        unwind = 1'b0;
        loaded = 1'b1;
        tie_holds();
        offset = channel_error(vcm);
    end

    always @(signal or injection) update_clip();

    always @(arm) update_freeze();

    always @(posedge preset) begin
        phase = HOLD;
        tie_holds();
    end

    always @(clk) begin : phases
        real mean;
        logic rising;
        rising = clk;
        #(DEAD_TIME_NS);
        finish_phase(mean);
        if (preset) tie_holds();
        if (rising) begin
            if (!preset) offset = (first_half + mean) / 2;
            else offset = channel_error(vcm);
        end else
            first_half = mean;
        if (preset || !en) start_phase(HOLD);
        else if (rising) start_phase(PHASE_A);
        else start_phase(PHASE_B);
    end

endmodule
