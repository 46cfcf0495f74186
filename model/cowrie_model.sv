`timescale 1ns / 1fs

// The modulator between two edges is linear, so the integrator's state is written in closed form
// and each comparator threshold crossing is solved from it. Simulation time only advances to the
// next edge of mod; the 256 MHz clock belongs to the decoder alone.
//
//   C dx/dt = (u(t) + offset + noise) / ri - i_feedback(mod) - k C x
//   u(t)    = full_scale (level(t) + amplitude sin(2 pi f t + phase)) + w(t)
//   k       = (1/ri + 1/rf) / (a0 C)                      leak of a finite-gain integrator
//   mod rises once x has risen through centre + h/2, and falls once x has fallen through
//   centre - h/2, each a loop delay later: the comparator's delay at the slope of x, the rest of
//   the loop (DAC) and 1/(2 pi gbw) of the op-amp
//
// x is the differential integrator output as the comparator reads it (outn - outp). While mod is
// low the DAC feeds +(vrefp - vrefn)/rf_low into the summing nodes, and while it is high
// -(vrefp - vrefn)/rf_high, so the duty cycle is (1 + u/full_scale)/2 with full scale
// (vrefp - vrefn) ri/rf. w(t) is a recorded waveform in volts, linear between its points, which
// holds its first value before the first point and its last value after the last.

module cowrie_model (
    output logic mod
);

    localparam real PI = 3.14159265358979323846;
    localparam real NOMINAL_FULL_SCALE = 0.3;
    localparam real SEARCH_STEP = 50e-9;
    localparam real HORIZON = 10e-6;

    // fitted parameters
    real ri, rf_low, rf_high, vref, capacitance, a0, gbw;
    real hysteresis, centre, delay, offset, noise_density;

    // comparator delay at two slopes of x for each edge of mod, linear in the log of the slope
    // between them and held beyond; without them the whole loop delay is in delay
    real slope_low, slope_high, rise_low, rise_high, fall_low, fall_high;

    // stimulus, in fractions of the nominal 300 mV full scale
    real step_time[$], step_level[$];
    real amplitude, frequency, phase;
    real wave_time[$], wave_value[$];
    integer seed;

    // the waveform's piece in use: w(t) = piece_value + piece_slope (t - piece_start) until piece_end
    real piece_start, piece_value, piece_slope, piece_end;
    integer piece_index;

    // derived
    real leak, input_gain, loop_delay, noise_rate;

    function automatic real level_at(input real t);
        level_at = 0.0;
        foreach (step_time[i])
            if (step_time[i] <= t) level_at = step_level[i];
    endfunction

    function automatic real next_step(input real t);
        next_step = 1e9;
        foreach (step_time[i])
            if (step_time[i] > t && step_time[i] < next_step) next_step = step_time[i];
    endfunction

    // the piece of the waveform that holds t; t moves forward, so the search starts at the last one
    task automatic select_piece(input real t);
        integer last;
        last = wave_time.size() - 1;
        if (last < 0) begin
            piece_start = t;
            piece_value = 0.0;
            piece_slope = 0.0;
            piece_end   = 1e9;
            return;
        end
        while (piece_index > 0 && t < wave_time[piece_index]) piece_index = piece_index - 1;
        while (piece_index < last && t >= wave_time[piece_index + 1]) piece_index = piece_index + 1;
        if (t < wave_time[0]) begin
            piece_start = t;
            piece_value = wave_value[0];
            piece_slope = 0.0;
            piece_end   = wave_time[0];
        end else if (piece_index == last) begin
            piece_start = t;
            piece_value = wave_value[last];
            piece_slope = 0.0;
            piece_end   = 1e9;
        end else begin
            piece_start = wave_time[piece_index];
            piece_value = wave_value[piece_index];
            piece_slope = (wave_value[piece_index + 1] - wave_value[piece_index])
                          / (wave_time[piece_index + 1] - wave_time[piece_index]);
            piece_end   = wave_time[piece_index + 1];
        end
    endtask

    function automatic real wave_at(input real t);
        wave_at = piece_value + piece_slope * (t - piece_start);
    endfunction

    // response of the leaky integrator from zero to an input a + b t over a time tau:
    // a phi1 + b phi2, phi1 = (1 - exp(-k tau)) / k, phi2 = (tau - phi1) / k; a series where k tau is
    // small, because the closed forms cancel there
    function automatic real phi1(input real tau);
        real z;
        z = leak * tau;
        if (z < 1e-2) phi1 = tau * (1.0 - z / 2.0 + z * z / 6.0 - z * z * z / 24.0 + z * z * z * z / 120.0);
        else          phi1 = (1.0 - $exp(-z)) / leak;
    endfunction

    function automatic real phi2(input real tau);
        real z;
        z = leak * tau;
        if (z < 1e-2) phi2 = tau * tau * (0.5 - z / 6.0 + z * z / 24.0 - z * z * z / 120.0 + z * z * z * z / 720.0);
        else          phi2 = (tau - phi1(tau)) / leak;
    endfunction

    function automatic real feedback(input logic high);
        feedback = high ? -vref / (rf_high * capacitance) : vref / (rf_low * capacitance);
    endfunction

    // forced response to a constant level, and to the tone
    function automatic real constant_response(input real level, input logic high);
        constant_response = (input_gain * (NOMINAL_FULL_SCALE * level + offset) + feedback(high)) / leak;
    endfunction

    function automatic real tone_response(input real t);
        real angle;
        angle         = 2.0 * PI * frequency * t + phase;
        tone_response = input_gain * NOMINAL_FULL_SCALE * amplitude
                        * (leak * $sin(angle) - 2.0 * PI * frequency * $cos(angle))
                        / (leak * leak + 4.0 * PI * PI * frequency * frequency);
    endfunction

    // The constant response is (vref / rf C) / k, of the order of 1e2 V for the kit's op-amp and
    // far more for a near-ideal one, so the state is written as x0 plus its change. The form
    // x = F(t) + (x0 - F(t0)) exp(-k tau) lost the change to rounding over short steps, which
    // made a 5 ns sampled input drift by 0.13 ns over 70 us.
    function automatic real state_at(input real t, input real t0, input real x0, input real level,
                                     input logic high);
        state_at = x0 + tone_response(t) - tone_response(t0)
                   - (x0 - constant_response(level, high) - tone_response(t0)) * leak * phi1(t - t0)
                   + input_gain * (wave_at(t0) * phi1(t - t0) + piece_slope * phi2(t - t0));
    endfunction

    function automatic real slope_at(input real t, input real x, input real level, input logic high);
        real u;
        u        = NOMINAL_FULL_SCALE * (level + amplitude * $sin(2.0 * PI * frequency * t + phase)) + offset
                   + wave_at(t);
        slope_at = input_gain * u + feedback(high) - leak * x;
    endfunction

    // first time after t0 and before t_end at which x reaches the threshold, or t_end
    task automatic find_crossing(input real t0, input real x0, input real t_end, input real level,
                                 input logic high, input real threshold, output real crossing,
                                 output logic found);
        real direction, t_low, t_high, t, x, slope;
        direction = high ? -1.0 : 1.0;
        found     = 1'b0;
        crossing  = t_end;

        // Newton from the straight line, kept where the state moved towards the threshold all along
        slope = slope_at(t0, x0, level, high);
        if (direction * slope > 0.0) begin
            t = t0 + (threshold - x0) / slope;
            repeat (4) begin
                if (t > t0 && t < t_end) begin
                    x = state_at(t, t0, x0, level, high);
                    t = t - (x - threshold) / slope_at(t, x, level, high);
                end
            end
            if (t > t0 && t <= t_end && t - t0 < SEARCH_STEP * 40.0) begin
                x = state_at(t, t0, x0, level, high);
                if (direction * slope_at(t, x, level, high) > 0.0 && (x - threshold) * (x - threshold) < 1e-18) begin
                    found    = 1'b1;
                    crossing = t;
                    return;
                end
            end
        end

        // otherwise walk in steps short enough that the tone cannot bring the state back within one
        t_low = t0;
        while (!found && t_low < t_end) begin
            t_high = (t_low + SEARCH_STEP < t_end) ? t_low + SEARCH_STEP : t_end;
            if (direction * (state_at(t_high, t0, x0, level, high) - threshold) >= 0.0) found = 1'b1;
            else t_low = t_high;
        end
        if (!found) return;

        // bisection, then Newton to a femtosecond
        repeat (20) begin
            t = 0.5 * (t_low + t_high);
            if (direction * (state_at(t, t0, x0, level, high) - threshold) >= 0.0) t_high = t;
            else t_low = t;
        end
        t = 0.5 * (t_low + t_high);
        repeat (3) begin
            x = state_at(t, t0, x0, level, high);
            t = t - (x - threshold) / slope_at(t, x, level, high);
        end
        crossing = t;
    endtask

    // the state at t1 from x0 at t0 with mod held, across the waveform's points and the level steps
    task automatic advance(input real t0, input real x0, input real t1, input logic high, output real x1);
        real from, to;
        from = t0;
        x1   = x0;
        while (from < t1) begin
            select_piece(from);
            to = next_step(from);
            if (to > piece_end) to = piece_end;
            if (to > t1) to = t1;
            if (to <= from) $fatal(1, "cowrie_model: no progress at %g s", from);
            x1   = state_at(to, from, x1, level_at(from), high);
            from = to;
        end
    endtask

    function automatic real gaussian();
        real first, second;
        first    = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        second   = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        gaussian = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    task automatic read_parameters(input string path);
        integer file, count;
        logic [8*32-1:0] name;
        logic [8*256-1:0] line;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cowrie_model: cannot open parameters %s", path);
        ri = -1; rf_low = -1; rf_high = -1; vref = -1; capacitance = -1; a0 = -1; gbw = -1;
        hysteresis = -1; centre = 0; delay = -1; offset = 0; noise_density = -1;
        slope_low = 0; slope_high = 0; rise_low = 0; rise_high = 0; fall_low = 0; fall_high = 0;
        while ($fgets(line, file)) begin
            // blank lines and comments that begin with "# " are skipped
            name  = "";
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name == "#") continue;
            if (count != 2) $fatal(1, "cowrie_model: unreadable line in %s", path);
            case (name)
                "ri_ohm":             ri = value;
                "rf_low_ohm":         rf_low = value;
                "rf_high_ohm":        rf_high = value;
                "vref_v":             vref = value;
                "capacitance_f":      capacitance = value;
                "a0":                 a0 = value;
                "gbw_hz":             gbw = value;
                "hysteresis_v":       hysteresis = value;
                "threshold_centre_v": centre = value;
                "delay_s":            delay = value;
                "offset_v":           offset = value;
                "noise_density_v":    noise_density = value;
                "comparator_slope_low_v_per_s":  slope_low = value;
                "comparator_slope_high_v_per_s": slope_high = value;
                "comparator_rise_low_s":  rise_low = value;
                "comparator_rise_high_s": rise_high = value;
                "comparator_fall_low_s":  fall_low = value;
                "comparator_fall_high_s": fall_high = value;
                default: $fatal(1, "cowrie_model: unknown parameter %0s in %s", name, path);
            endcase
        end
        $fclose(file);
        if (ri <= 0 || rf_low <= 0 || rf_high <= 0 || vref <= 0 || capacitance <= 0 || a0 <= 0
            || gbw <= 0 || hysteresis <= 0 || delay < 0 || noise_density < 0)
            $fatal(1, "cowrie_model: a parameter is missing or out of range in %s", path);
        if ((slope_low != 0 || slope_high != 0 || rise_low != 0 || rise_high != 0 || fall_low != 0 || fall_high != 0)
            && (slope_low <= 0 || slope_high <= slope_low || rise_low < 0 || rise_high < 0 || fall_low < 0
                || fall_high < 0))
            $fatal(1, "cowrie_model: the comparator's delays need two slopes, low then high, and four delays in %s",
                   path);
    endtask

    function automatic real comparator_delay(input real slope, input logic rising);
        real position;
        if (slope_low <= 0.0) return 0.0;
        if (slope < 0.0) slope = -slope;
        if (slope <= slope_low)       position = 0.0;
        else if (slope >= slope_high) position = 1.0;
        else                          position = $ln(slope / slope_low) / $ln(slope_high / slope_low);
        comparator_delay = rising ? rise_low + (rise_high - rise_low) * position
                                  : fall_low + (fall_high - fall_low) * position;
    endfunction

    task automatic read_waveform(input string path);
        integer file, count;
        logic [8*256-1:0] line;
        logic [8*32-1:0] first_word;
        real time_s, value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cowrie_model: cannot open waveform %0s", path);
        while ($fgets(line, file)) begin
            first_word = "";
            count = $sscanf(line, "%s", first_word);
            if (count <= 0 || first_word == "#") continue;
            if ($sscanf(line, "%f %f", time_s, value) != 2)
                $fatal(1, "cowrie_model: a waveform line needs a time and a value in %0s", path);
            if (wave_time.size() > 0 && time_s <= wave_time[wave_time.size() - 1])
                $fatal(1, "cowrie_model: waveform times do not increase at %g s in %0s", time_s, path);
            wave_time.push_back(time_s);
            wave_value.push_back(value);
        end
        $fclose(file);
        if (wave_time.size() == 0) $fatal(1, "cowrie_model: no points in waveform %0s", path);
    endtask

    task automatic read_stimulus(input string path);
        integer file, count;
        logic [8*16-1:0] kind;
        logic [8*256-1:0] rest;
        logic [8*1024-1:0] wave_path;
        real first, second, third;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cowrie_model: cannot open stimulus %s", path);
        amplitude = 0.0;
        frequency = 0.0;
        phase     = 0.0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", kind);
            if (count != 1) break;
            if (kind == "#") begin
                count = $fgets(rest, file);
            end else if (kind == "level") begin
                if ($fscanf(file, "%f %f\n", first, second) != 2)
                    $fatal(1, "cowrie_model: a level line needs a time and a value in %s", path);
                step_time.push_back(first);
                step_level.push_back(second);
            end else if (kind == "tone") begin
                if ($fscanf(file, "%f %f %f\n", first, second, third) != 3)
                    $fatal(1, "cowrie_model: a tone line needs amplitude, frequency and phase in %s", path);
                amplitude = first;
                frequency = second;
                phase     = third * PI / 180.0;
            end else if (kind == "waveform") begin
                if (wave_time.size() > 0)
                    $fatal(1, "cowrie_model: a second waveform line in %s", path);
                if ($fscanf(file, "%s\n", wave_path) != 1)
                    $fatal(1, "cowrie_model: a waveform line needs a file in %s", path);
                read_waveform(wave_path);
            end else begin
                $fatal(1, "cowrie_model: unknown stimulus %0s in %s", kind, path);
            end
        end
        $fclose(file);
    endtask

    // event loop
    real t, x, t_cross, t_switch, t_last_cross, t_end, x_switch, spread, level;
    logic found;
    string parameters, stimulus;

    initial begin
        mod = 1'b0;
        if (!$value$plusargs("params=%s", parameters)) $fatal(1, "cowrie_model: no +params=FILE");
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "cowrie_model: no +stimulus=FILE");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        read_parameters(parameters);
        read_stimulus(stimulus);

        input_gain = 1.0 / (ri * capacitance);
        leak       = (1.0 / ri + 2.0 / (rf_low + rf_high)) / (a0 * capacitance);
        loop_delay = delay + 1.0 / (2.0 * PI * gbw);
        // white input noise of one-sided density en moves the integrated state as a Wiener
        // process of variance (en^2 / 2) t / (ri C)^2
        noise_rate = 0.5 * noise_density * noise_density * input_gain * input_gain;

        t            = 0.0;
        x            = centre;
        piece_index  = 0;
        t_last_cross = 0.0;

        forever begin
            // a stalled modulator still lets simulation time pass, a horizon at a time
            level = level_at(t);
            select_piece(t);
            t_end = next_step(t);
            if (t_end > t + HORIZON) t_end = t + HORIZON;
            if (t_end > piece_end) t_end = piece_end;
            find_crossing(t, x, t_end, level, mod, mod ? centre - 0.5 * hysteresis : centre + 0.5 * hysteresis,
                          t_cross, found);
            if (!found) begin
                x = state_at(t_end, t, x, level, mod);
                t = t_end;
                #((t * 1e9) - $realtime);
                continue;
            end

            // the noise since the last crossing moves this one, to first order in the noise
            if (noise_rate > 0.0) begin
                spread  = $sqrt(noise_rate * (t_cross - t_last_cross)) * gaussian();
                x       = mod ? centre - 0.5 * hysteresis : centre + 0.5 * hysteresis;
                t_cross = t_cross - spread / slope_at(t_cross, x, level, mod);
                if (t_cross < t) t_cross = t;
            end
            t_last_cross = t_cross;

            // the feedback turns a loop delay after the crossing
            x        = mod ? centre - 0.5 * hysteresis : centre + 0.5 * hysteresis;
            t_switch = t_cross + loop_delay + comparator_delay(slope_at(t_cross, x, level, mod), !mod);
            advance(t_cross, mod ? centre - 0.5 * hysteresis : centre + 0.5 * hysteresis, t_switch, mod, x_switch);
            #((t_switch * 1e9) - $realtime);
            mod = ~mod;
            t   = t_switch;
            x   = x_switch;
        end
    end

endmodule
