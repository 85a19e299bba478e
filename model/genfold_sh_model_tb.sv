// Genfold model testbench

`timescale 1ns / 1ps

module genfold_sh_model_tb;

    logic clk = 0;
    real  vinp = 0.9, vinn = 0.9, vout;
    logic held;
    logic noise_on;
    int   seed;

    string mode, out_path, stimulus_path;
    real   period, amplitude, common, omega;
    int    samples, cycles, ticks;

    genfold_sh_model #(.PARAMS("params.txt")) dut (
        .clk(clk), .vinp(vinp), .vinn(vinn), .noise_on(noise_on), .seed(seed),
        .vout(vout), .held(held));

    real targets_p [$];
    real targets_n [$];

    // Per-sample inputs of the step pattern, one "P N" line each
    task automatic read_stimulus();
        int fd, got;
        real p, n;
        fd = $fopen(stimulus_path, "r");
        if (fd == 0) $fatal(1, "testbench: cannot open stimulus %s", stimulus_path);
        while (!$feof(fd)) begin
            got = $fscanf(fd, " %f %f", p, n);
            if (got == -1 || (got == 0 && $feof(fd))) break;
            if (got != 2) $fatal(1, "testbench: garbled line in %s", stimulus_path);
            targets_p.push_back(p);
            targets_n.push_back(n);
        end
        $fclose(fd);
        if (targets_p.size() == 0) $fatal(1, "testbench: %s holds no samples", stimulus_path);
    endtask

    // Inputs at tick j of clock period k: a step a quarter period before the rise that tracks it,
    // or the tone, each side carrying half the differential amplitude
    task automatic drive(input int k, input int j);
        int next;
        real t;
        if (mode == "steps") begin
            if (j == 3 * ticks / 4) begin
                next = (k + 1 < targets_p.size()) ? k + 1 : k;
                vinp = targets_p[next];
                vinn = targets_n[next];
            end
        end else begin
            t = (k * ticks + j) * period / ticks;
            vinp = common + 0.5 * amplitude * $sin(omega * t);
            vinn = common - 0.5 * amplitude * $sin(omega * t);
        end
    endtask

    initial begin
        int fd, first, last;
        real tick;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "testbench: +mode=steps|tone is missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "testbench: +out=FILE is missing");
        if (!$value$plusargs("period=%f", period) || period <= 0.0) $fatal(1, "testbench: +period=NS is missing");
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        ticks = 128;
        tick = period / ticks;

        // steps from a stimulus file, or a tone after two lead-in periods
        if (mode == "steps") begin
            if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "testbench: +stimulus=FILE is missing");
            read_stimulus();
            first = 0;
            last = targets_p.size() - 1;
        end else if (mode == "tone") begin
            if (!$value$plusargs("samples=%d", samples) || samples < 64) $fatal(1, "testbench: +samples=N is missing");
            if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "testbench: +cycles=N is missing");
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "testbench: +amplitude=V is missing");
            if (!$value$plusargs("cm=%f", common)) common = 0.9;
            omega = 2.0 * 3.14159265358979 * cycles / (samples * period);
            first = -2;
            last = samples - 1;
        end else begin
            $fatal(1, "testbench: unknown mode %s", mode);
        end

        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "testbench: cannot write %s", out_path);
        if (mode == "steps") $fdisplay(fd, "# sample input held");
        else $fdisplay(fd, "# held value of each sample, V");

        // clock high for the first half of each period; the held value is written after the fall
        for (int k = first; k <= last; k++) begin
            for (int j = 0; j < ticks; j++) begin
                drive(k, j);
                if (j == 0) clk = 1;
                if (j == ticks / 2) begin
                    clk = 0;
                    #0.001;
                    if (mode == "steps") $fdisplay(fd, "%0d %.9e %.9e", k, targets_p[k] - targets_n[k], vout);
                    else if (k >= 0) $fdisplay(fd, "%.9e", vout);
                    #(tick - 0.001);
                end else begin
                    #(tick);
                end
            end
        end
        $fclose(fd);
        $finish;
    end

endmodule
