// =============================================================================
// islet_model_tb.sv : trim search and gain runs on the model
// =============================================================================

`timescale 1ns / 1ps

module islet_model_tb;

    localparam int N_HIGH = 128;
    localparam int N_LOW  = 256;

    localparam real Q_E = 1.602177e-19;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       hit;
    logic       trim_inject;
    logic [3:0] trim_code;
    logic       busy;
    logic       bench_inject = 1'b0;
    logic       bench_drives = 1'b1;
    logic [3:0] bench_code = 4'd8;
    logic       inj;
    logic [3:0] code;
    real        v_out;

    // model parameters, from the parameter file
    real c_in, c_f, c_x, c_out, g_m, r_out, i_half, g_k, tau_k, omega_slow;
    real tau_noise, enc_e, hyst_e, q_inj_e, q_pulse_e;
    real charge, noise_v, vth_v, step_low_v, step_high_v, hyst_v;
    int  seed;

    assign inj  = bench_drives ? bench_inject : trim_inject;
    assign code = bench_drives ? bench_code : trim_code;

    always #12.5 clk = ~clk;

    islet_trim #(
        .N_HIGH (N_HIGH),
        .N_LOW  (N_LOW)
    ) trim (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (start),
        .hit    (hit),
        .inject (trim_inject),
        .code   (trim_code),
        .busy   (busy)
    );

    islet_model model (
        .inj        (inj),
        .code       (code),
        .hit        (hit),
        .c_in       (c_in),
        .c_f        (c_f),
        .c_x        (c_x),
        .c_out      (c_out),
        .g_m        (g_m),
        .r_out      (r_out),
        .i_half     (i_half),
        .g_k        (g_k),
        .tau_k      (tau_k),
        .omega_slow (omega_slow),
        .q_inj_e    (charge),
        .noise_v    (noise_v),
        .tau_noise  (tau_noise),
        .vth_v      (vth_v),
        .step_low_v (step_low_v),
        .step_high_v(step_high_v),
        .hyst_v     (hyst_v),
        .seed       (seed),
        .v_out      (v_out)
    );

    // ---------------------------------------------------------------------------
    // Parameter file, one "name value" a line
    // ---------------------------------------------------------------------------

    task automatic read_parameters(input string path);
        int    fd, count, found;
        string name, line;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "no parameter file %s", path);
        found = 0;
        while ($fgets(line, fd) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                $fatal(1, "unreadable line in %s: %s", path, line);
            found = found + 1;
            if      (name == "c_in")       c_in       = value;
            else if (name == "c_f")        c_f        = value;
            else if (name == "c_x")        c_x        = value;
            else if (name == "c_out")      c_out      = value;
            else if (name == "g_m")        g_m        = value;
            else if (name == "r_out")      r_out      = value;
            else if (name == "i_half")     i_half     = value;
            else if (name == "g_k")        g_k        = value;
            else if (name == "tau_k")      tau_k      = value;
            else if (name == "omega_slow") omega_slow = value;
            else if (name == "enc_e")      enc_e      = value;
            else if (name == "hyst_e")     hyst_e     = value;
            else if (name == "q_inj_e")    q_inj_e    = value;
            else if (name == "q_pulse_e")  q_pulse_e  = value;
            else
                $fatal(1, "unknown parameter %s in %s", name, path);
        end
        $fclose(fd);
        if (found != 14)
            $fatal(1, "%0d parameters in %s, 14 expected", found, path);
    endtask

    // ---------------------------------------------------------------------------
    // One injection by the bench
    // ---------------------------------------------------------------------------
    // inj is high for 500 ns of a 1 us period, as the search drives it; the
    // result is whether hit rose while inj was high.

    real area, energy;

    task automatic pulse(output logic fired, output real peak, output real peak_ns);
        real edge_ns;
        fired   = 1'b0;
        peak    = v_out;
        peak_ns = 0.0;
        area    = 0.0;
        energy  = 0.0;
        bench_inject = 1'b1;
        edge_ns = $realtime;
        repeat (500) begin
            #1;
            if (hit)
                fired = 1'b1;
            area   = area + v_out * 1e-9;
            energy = energy + v_out * v_out * 1e-9;
            if (v_out > peak) begin
                peak    = v_out;
                peak_ns = $realtime - edge_ns;
            end
        end
        bench_inject = 1'b0;
        #500;
    endtask

    // noiseless threshold in electrons at the present bench code
    task automatic threshold(output real electrons);
        real  low, high, peak, peak_ns;
        logic fired;
        low  = 0.0;
        high = 4000.0;
        repeat (13) begin
            charge = 0.5 * (low + high);
            pulse(fired, peak, peak_ns);
            if (fired)
                high = charge;
            else
                low = charge;
        end
        electrons = 0.5 * (low + high);
    endtask

    // Threshold of the noisy pixel at the present bench code: the charge at
    // which half of the injections hit, by a bisection of a given number of
    // injections a step about the noiseless threshold. Continuous noise lets
    // a pulse cross the trip at more than one instant, so this lies below the
    // noiseless one.
    task automatic threshold_half(input real noiseless, input int count, output real electrons);
        real  low, high, peak, peak_ns;
        int   fires;
        logic fired;
        low  = noiseless - 250.0;
        high = noiseless + 50.0;
        repeat (9) begin
            charge = 0.5 * (low + high);
            fires  = 0;
            repeat (count) begin
                pulse(fired, peak, peak_ns);
                if (fired)
                    fires = fires + 1;
            end
            if (2 * fires > count)
                high = charge;
            else
                low = charge;
        end
        electrons = 0.5 * (low + high);
    endtask

    // ---------------------------------------------------------------------------
    // Runs
    // ---------------------------------------------------------------------------

    real per_electron;

    // The model's own gain, from a pulse of q_pulse_e without noise, for the
    // gain figure. Thresholds lie near the injected charge, so they are
    // scaled by the gain of a pulse of q_inj_e.
    task automatic calibrate();
        real  peak, peak_ns, tau_pulse;
        logic fired;
        noise_v     = 0.0;
        hyst_v      = 0.0;
        step_low_v  = 0.0;
        step_high_v = 0.0;
        vth_v       = 1.0;
        #1000;
        charge = q_pulse_e;
        pulse(fired, peak, peak_ns);
        $display("gain_mv_fc = %.6g", 1e3 * peak / q_pulse_e / (Q_E * 1e15));
        $display("peaking_ns = %.6g", peak_ns);

        // The output noise is the input noise through the same response, so
        // its correlation time is that of the pulse.
        tau_pulse = area * area / (2.0 * energy);
        #20000;
        charge = q_inj_e;
        pulse(fired, peak, peak_ns);
        per_electron = peak / q_inj_e;
        tau_noise    = tau_pulse;
        $display("tau_noise_ns = %.6g", 1e9 * tau_noise);
        $display("trip_gain_mv_fc = %.6g", 1e3 * per_electron / (Q_E * 1e15));
        #20000;
    endtask

    // occupancy of injections of +charge at code 8, trip at 1000 e
    task automatic occupancy();
        real  level_e, peak, peak_ns;
        int   total, fires;
        logic fired;
        if (!$value$plusargs("charge=%f", level_e))
            $fatal(1, "no +charge");
        if (!$value$plusargs("count=%d", total))
            $fatal(1, "no +count");
        vth_v   = 1000.0 * per_electron;
        hyst_v  = hyst_e * per_electron;
        noise_v = enc_e * per_electron;
        charge  = level_e;
        fires   = 0;
        repeat (total) begin
            pulse(fired, peak, peak_ns);
            if (fired)
                fires = fires + 1;
        end
        $display("fired = %0d", fires);
    endtask

    // Search record of the first pixel for +trace: each injection, the trial
    // code and the share of this bit's injections that hit so far.
    int   trace_fd = 0;
    int   traced_pixel = -1;
    int   trace_count, bit_injections, bit_hits;
    logic [3:0] trace_code;
    logic trace_hit;

    always @(posedge hit)
        trace_hit = 1'b1;

    always @(posedge trim_inject)
        trace_hit = 1'b0;

    always @(negedge trim_inject)
        if (trace_fd != 0 && traced_pixel == 0 && !bench_drives) begin
            if (trim_code != trace_code) begin
                trace_code     = trim_code;
                bit_injections = 0;
                bit_hits       = 0;
            end
            trace_count    = trace_count + 1;
            bit_injections = bit_injections + 1;
            bit_hits       = bit_hits + (trace_hit ? 1 : 0);
            $fdisplay(trace_fd, "%0d,%0d,%.4f", trace_count, trim_code,
                      real'(bit_hits) / real'(bit_injections));
        end

    // The half-occupancy threshold lies below the noiseless one by an offset
    // that the noise and the pulse shape set, the same for every pixel. It is
    // measured once, on a pixel trimmed to the charge, with count injections
    // a step, and taken off each pixel's noiseless threshold, where a
    // bisection of each pixel would add its own error.
    task automatic noise_offset(input int count, output real offset_e);
        real final_e, half_e;
        vth_v       = q_inj_e * per_electron;
        hyst_v      = hyst_e * per_electron;
        step_low_v  = 0.0;
        step_high_v = 0.0;
        noise_v     = 0.0;
        threshold(final_e);
        noise_v = enc_e * per_electron;
        threshold_half(final_e, count, half_e);
        offset_e = final_e - half_e;
        $display("noise_offset_e = %.3f", offset_e);
    endtask

    // the search on each pixel of +pixels, one "thr8_e step_low_e step_high_e" a line
    task automatic search();
        string pixels, trace;
        real   thr8_e, step_low_e, step_high_e, final_e, half_e, offset_e;
        int    fd, count, pixel;
        if (!$value$plusargs("pixels=%s", pixels))
            $fatal(1, "no +pixels");
        fd = $fopen(pixels, "r");
        if (fd == 0)
            $fatal(1, "no pixel file %s", pixels);

        if ($value$plusargs("trace=%s", trace)) begin
            trace_fd = $fopen(trace, "w");
            if (trace_fd == 0)
                $fatal(1, "cannot write %s", trace);
            $fdisplay(trace_fd, "injection,code,fraction");
            trace_count = 0;
            trace_code  = 4'hx;
        end

        noise_offset(2000, offset_e);

        pixel = 0;
        rst_n = 1'b1;
        while (!$feof(fd)) begin
            traced_pixel = pixel;
            count = $fscanf(fd, "%f %f %f\n", thr8_e, step_low_e, step_high_e);
            if (count != 3)
                $fatal(1, "unreadable pixel line %0d in %s", pixel + 1, pixels);

            // the pixel's trip and DAC steps at the model's gain
            vth_v       = thr8_e * per_electron;
            step_low_v  = step_low_e * per_electron;
            step_high_v = step_high_e * per_electron;
            hyst_v      = hyst_e * per_electron;

            // search against the noisy model
            charge  = q_inj_e;
            noise_v = enc_e * per_electron;
            bench_drives = 1'b0;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            wait (!busy);
            #1000;
            bench_drives = 1'b1;
            bench_code   = trim_code;

            // where that code leaves the threshold, without and with noise
            noise_v = 0.0;
            threshold(final_e);
            half_e = final_e - offset_e;
            $display("pixel %0d thr8_e %.3f step_low_e %.3f step_high_e %.3f code %0d final_e %.3f half_e %.3f",
                     pixel, thr8_e, step_low_e, step_high_e, trim_code, final_e, half_e);
            pixel = pixel + 1;
            #20000;
        end
        $fclose(fd);
        if (trace_fd != 0)
            $fclose(trace_fd);
        $display("pixels = %0d", pixel);
    endtask

    // ---------------------------------------------------------------------------
    // Self-check of the search
    // ---------------------------------------------------------------------------
    // Pixels inside the DAC's range must end within one step of the charge,
    // and those beyond it at code 0 or 15. Monitors count the injections of
    // each search and their spacing, and the gated clock between searches.

    int   failures = 0;
    int   injections;
    int   gated_edges;
    real  last_inject_ns;
    logic searching = 1'b0;

    always @(posedge trim_inject)
        if (searching) begin
            if (injections > 0 && $realtime - last_inject_ns != 1000.0) begin
                failures = failures + 1;
                $display("check: injections %0.1f ns apart", $realtime - last_inject_ns);
            end
            injections     = injections + 1;
            last_inject_ns = $realtime;
        end

    always @(posedge trim.gclk)
        if (!searching && rst_n)
            gated_edges = gated_edges + 1;

    task automatic check();
        real  offsets [5] = '{0.0, 180.0, -240.0, 700.0, -700.0};
        real  step_low_e, step_high_e, step_e, thr8_e, final_e, half_e, offset_e;
        int   index, expected;

        // 500 injections a step keep the Icarus run short; the offset's own
        // error of about 8 e is small against the step
        noise_offset(500, offset_e);
        step_low_e  = 62.0;
        step_high_e = 70.0;
        rst_n  = 1'b1;
        gated_edges = 0;
        #5000;

        for (index = 0; index < 5; index = index + 1) begin
            thr8_e      = q_inj_e + offsets[index];
            vth_v       = thr8_e * per_electron;
            step_low_v  = step_low_e * per_electron;
            step_high_v = step_high_e * per_electron;
            hyst_v      = hyst_e * per_electron;
            charge      = q_inj_e;
            noise_v     = enc_e * per_electron;

            injections   = 0;
            bench_drives = 1'b0;
            searching    = 1'b1;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(posedge clk);
            if (!busy) begin
                failures = failures + 1;
                $display("check: busy low after start");
            end
            wait (!busy);
            #1000;
            searching    = 1'b0;
            bench_drives = 1'b1;
            bench_code   = trim_code;
            // the rounding step is left out only when the bits end at 15
            if (injections != 2 * N_HIGH + 3 * N_LOW
                && !(trim_code == 15 && injections == 2 * N_HIGH + 2 * N_LOW)) begin
                failures = failures + 1;
                $display("check: %0d injections in a search", injections);
            end

            // The search aims at half occupancy, so that threshold is judged,
            // within the step on the side of the code reached.
            noise_v = 0.0;
            threshold(final_e);
            half_e = final_e - offset_e;
            step_e = trim_code < 4'd8 ? step_low_e : step_high_e;
            if (offsets[index] - offset_e > 8 * step_low_e)
                expected = 0;
            else if (offsets[index] - offset_e < -7 * step_high_e)
                expected = 15;
            else
                expected = -1;
            if (expected >= 0 ? trim_code != expected
                              : (half_e - q_inj_e > step_e || q_inj_e - half_e > step_e)) begin
                failures = failures + 1;
                $display("check: offset %.0f e ends at code %0d, half occupancy at %.1f e for %.1f e",
                         offsets[index], trim_code, half_e, q_inj_e);
            end
            $display("pixel %0d thr8_e %.3f code %0d final_e %.3f half_e %.3f",
                     index, thr8_e, trim_code, final_e, half_e);
            #20000;
        end

        if (gated_edges != 0) begin
            failures = failures + 1;
            $display("check: %0d gated clock edges between searches", gated_edges);
        end
        $display("failures = %0d", failures);
    endtask

    initial begin
        string parameters, mode;
        if (!$value$plusargs("params=%s", parameters))
            $fatal(1, "no +params");
        else if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "no +mode");
        else begin
            if (!$value$plusargs("seed=%d", seed))
                seed = 1;
            read_parameters(parameters);
            calibrate();
            if (mode == "gain")
                ;
            else if (mode == "occupancy")
                occupancy();
            else if (mode == "search")
                search();
            else if (mode == "check")
                check();
            else
                $fatal(1, "unknown mode %s", mode);
        end
        $finish;
    end

endmodule
