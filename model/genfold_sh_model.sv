// Genfold sample-and-hold, real-number model

`timescale 1ns / 1ps

module genfold_sh_model #(
    parameter string PARAMS = "params.txt",
    parameter int    TABLE = 64
) (
    input  logic clk,        // high tracks, the fall samples
    input  real  vinp,
    input  real  vinn,
    input  logic noise_on,
    input  int   seed,
    output real  vout,       // held differential value at the end of the hold
    output logic held        // toggles when vout is new
);

    // parameters from the block benches
    real beta, cs, r_source, ron_cm, track, window, slew, tau1, pf_amp, tau_pf;
    real inj_offset, inj_gain, inj_square, noise_rms, vx_mid, vx_step;
    real ron_level [TABLE];
    real ron_in [TABLE];
    real vod_grid [TABLE];
    real vid_low [TABLE];
    real vid_mid [TABLE];
    real vid_high [TABLE];
    int  ron_count, vod_count;

    // bottom plates and tracking state
    real bottom_p, bottom_n, last_time, last_p, last_n, rise_time, high_time;
    int  noise_state;
    bit  tracking;

    // Read one named entry: NAME COUNT VALUE...
    task automatic read_params();
        int fd, count, got;
        logic [8*16-1:0] name;
        real value;
        bit [16:0] seen;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "genfold_sh_model: cannot open parameter file %s", PARAMS);
        seen = 0;
        while (!$feof(fd)) begin
            got = $fscanf(fd, " %s %d", name, count);
            if (got == -1 || (got == 0 && $feof(fd))) break;
            if (got != 2 || count < 1 || count > TABLE)
                $fatal(1, "genfold_sh_model: garbled entry '%s' in %s", name, PARAMS);
            for (int i = 0; i < count; i++) begin
                if ($fscanf(fd, " %f", value) != 1)
                    $fatal(1, "genfold_sh_model: entry %s has fewer than %0d numbers", name, count);
                case (name)
                    "beta":       begin beta = value;       seen[0] = 1; end
                    "cs":         begin cs = value;         seen[1] = 1; end
                    "r_source":   begin r_source = value;   seen[2] = 1; end
                    "ron_cm":     begin ron_cm = value;     seen[3] = 1; end
                    "track":      begin track = value;      seen[4] = 1; end
                    "window":     begin window = value;     seen[5] = 1; end
                    "slew":       begin slew = value;       seen[6] = 1; end
                    "tau1":       begin tau1 = value;       seen[7] = 1; end
                    "pf_amp":     begin pf_amp = value;     seen[8] = 1; end
                    "tau_pf":     begin tau_pf = value;     seen[9] = 1; end
                    "inj_offset": begin inj_offset = value; seen[10] = 1; end
                    "inj_gain":   begin inj_gain = value;   seen[11] = 1; end
                    "inj_square": begin inj_square = value; seen[16] = 1; end
                    "noise_rms":  begin noise_rms = value;  seen[12] = 1; end
                    "vx":         begin if (i == 0) vx_mid = value; else vx_step = value; seen[13] = 1; end
                    "ron_level":  begin ron_level[i] = value; ron_count = count; seen[14] = 1; end
                    "ron_in":     ron_in[i] = value;
                    "vod_grid":   begin vod_grid[i] = value; vod_count = count; seen[15] = 1; end
                    "vid_low":    vid_low[i] = value;
                    "vid_mid":    vid_mid[i] = value;
                    "vid_high":   vid_high[i] = value;
                    default: $fatal(1, "genfold_sh_model: unknown entry '%s' in %s", name, PARAMS);
                endcase
            end
        end
        $fclose(fd);
        if (seen != 17'h1ffff)
            $fatal(1, "genfold_sh_model: %s lacks entries (found mask %h)", PARAMS, seen);
        if (!(beta > 0.0 && beta <= 1.0 && cs > 0.0 && slew > 0.0 && tau1 > 0.0 && tau_pf > 0.0
              && window > 0.0 && track > 0.0 && vod_count >= 3 && ron_count >= 2 && vx_step > 0.0))
            $fatal(1, "genfold_sh_model: %s holds a value out of range", PARAMS);
    endtask

    // Linear interpolation in one of the tables, clamped at its ends
    localparam int RON = 0, LOW = 1, MID = 2, HIGH = 3;

    function automatic real lookup(input int which, input real x);
        int n, i;
        real x0, x1, y0, y1;
        n = (which == RON) ? ron_count : vod_count;
        i = 0;
        while (i < n - 2 && abscissa(which, i + 1) < x) i++;
        x0 = abscissa(which, i);
        x1 = abscissa(which, i + 1);
        y0 = ordinate(which, i);
        y1 = ordinate(which, i + 1);
        if (x <= x0) return y0;
        if (x >= x1) return y1;
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic real abscissa(input int which, input int i);
        return (which == RON) ? ron_level[i] : vod_grid[i];
    endfunction

    function automatic real ordinate(input int which, input int i);
        case (which)
            RON:     return ron_in[i];
            LOW:     return vid_low[i];
            MID:     return vid_mid[i];
            default: return vid_high[i];
        endcase
    endfunction

    // Input voltage the amplifier needs for an output vod, at the top-plate common mode vx
    function automatic real vid(input real vod, input real vx);
        real low, mid, high, u;
        low = lookup(LOW, vod);
        mid = lookup(MID, vod);
        high = lookup(HIGH, vod);
        u = (vx - vx_mid) / vx_step;
        if (u < 0.0) return mid + (mid - low) * u;
        return mid + (high - mid) * u;
    endfunction

    // Tracking time constant of one bottom plate at its level
    function automatic real tau_track(input real level);
        return (r_source + lookup(RON, level) + ron_cm) * cs;
    endfunction

    // One plate through its switch for a time dt, the input a ramp from u0 to u1
    function automatic real track_step(input real x, input real u0, input real u1, input real dt);
        real tau, rate, decay;
        tau = tau_track(x);
        rate = (u1 - u0) / dt;
        decay = $exp(-dt / tau);
        return u1 - rate * tau + (x - u0 + rate * tau) * decay;
    endfunction

    // Held value: flip-around transfer, then settling over the hold window
    function automatic real hold(input real sampled_p, input real sampled_n);
        real vs, vx, target, vo, error_lin, t_lin, magnitude;
        vs = sampled_p - sampled_n;
        vx = vx_mid - (0.5 * (sampled_p + sampled_n) - 0.9) * beta;

        // charge from the sample, with the injection's offset, gain and square terms
        target = vs * (1.0 + inj_gain) + inj_square * vs * vs + inj_offset;

        // static: Vo = target - Vid(Vo) / beta
        vo = target;
        for (int k = 0; k < 40; k++) vo = target - vid(vo, vx) / beta;

        // slew at SR until the linear region, then the main pole
        magnitude = (vo < 0.0) ? -vo : vo;
        if (magnitude > slew * tau1) begin
            t_lin = (magnitude - slew * tau1) / slew;
            if (window > t_lin) error_lin = slew * tau1 * $exp(-(window - t_lin) / tau1);
            else error_lin = magnitude - slew * window;
        end else begin
            error_lin = magnitude * $exp(-window / tau1);
        end
        if (vo < 0.0) error_lin = -error_lin;

        // slow positive-feedback tail
        return vo - error_lin - pf_amp * vo * $exp(-window / tau_pf);
    endfunction

    initial begin
        read_params();
        bottom_p = 0.9;
        bottom_n = 0.9;
        last_time = 0.0;
        last_p = 0.9;
        last_n = 0.9;
        rise_time = 0.0;
        high_time = 0.0;
        vout = 0.0;
        held = 0;
        noise_state = 0;
        tracking = 0;
    end

    // Bring both plates up to now, each input taken as a ramp since the last call
    task automatic advance();
        real now, start, from;
        now = $realtime * 1e-9;
        start = rise_time + ((high_time > track) ? high_time - track : 0.0);
        from = (last_time > start) ? last_time : start;
        if (tracking && now > from) begin
            bottom_p = track_step(bottom_p, last_p, vinp, now - from);
            bottom_n = track_step(bottom_n, last_n, vinn, now - from);
        end
        last_time = now;
        last_p = vinp;
        last_n = vinn;
    endtask

    // S1 closes a track window before the fall, which comes a clock-high time after the rise
    always @(posedge clk) begin
        advance();
        rise_time = $realtime * 1e-9;
        tracking = 1;
    end

    always @(vinp or vinn) advance();

    // sampling at the fall, then the held value with the sampled and amplifier noise
    always @(negedge clk) begin
        real value;
        advance();
        tracking = 0;
        high_time = $realtime * 1e-9 - rise_time;
        value = hold(bottom_p, bottom_n);
        if (noise_on) begin
            if (noise_state == 0) noise_state = seed;
            value = value + noise_rms * $dist_normal(noise_state, 0, 1000000) / 1.0e6;
        end
        vout = value;
        held = ~held;

        // both plates end the hold on the outputs, so each track starts from the held value
        bottom_p = 0.9 + 0.5 * value;
        bottom_n = 0.9 - 0.5 * value;
    end

endmodule
