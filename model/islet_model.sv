// =============================================================================
// islet_model.sv : real-number model of the ISLET channel
// =============================================================================

`timescale 1ns / 1ps

module islet_model (
    input  logic       inj,
    input  logic [3:0] code,
    output logic       hit,

    // preamplifier, from the block runs
    input  real        c_in,        // input node, less Cf (F)
    input  real        c_f,         // feedback capacitor (F)
    input  real        c_x,         // Krummenacher feedthrough, out to in (F)
    input  real        c_out,       // output node with its fb loads (F)
    input  real        g_m,         // input device (S)
    input  real        r_out,       // output resistance (ohm)

    // Krummenacher
    input  real        i_half,      // IK/2, the fast return's limit (A)
    input  real        g_k,         // small-signal return, IK/(4 n UT) (S)
    input  real        tau_k,       // lag of the fast return (s)
    input  real        omega_slow,  // slow loop, g_source/C_slow (1/s)

    // charge, noise and discriminator
    input  real        q_inj_e,     // charge of one inj edge (e)
    input  real        noise_v,     // output noise, ENC times gain (V rms)
    input  real        tau_noise,   // its correlation time, the integral (s)
    input  real        vth_v,       // trip over the baseline at code 8 (V)
    input  real        step_low_v,  // DAC step below code 8 (V)
    input  real        step_high_v, // DAC step above code 8 (V)
    input  real        hyst_v,      // hysteresis (V)
    input  int         seed,

    // the output over the baseline, for benches
    output real        v_out
);

    localparam real Q_E       = 1.602177e-19;
    localparam real STEP_NS   = 1.0;
    localparam int  WINDOW_NS = 400;

    real v_in, v_lag, i_slow, noise, noise_first;
    real n_ut, trip, det;
    real last_ns;
    int  edges, seen;
    logic rising;
    logic [31:0] state;

    // ---------------------------------------------------------------------------
    // Seeded Gaussian source
    // ---------------------------------------------------------------------------
    // xorshift32 and Box-Muller, so Icarus and Verilator draw the same numbers

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ---------------------------------------------------------------------------
    // Node equations
    // ---------------------------------------------------------------------------
    // Input node:  (c_in + c_f) dv_in/dt - (c_f + c_x) dv_out/dt = i_fast + i_slow
    // Output node: -c_f dv_in/dt + (c_out + c_f) dv_out/dt = -g_m v_in - v_out/r_out
    // i_fast = i_half tanh(v_lag / 2 n UT), dv_lag/dt = (v_out - v_lag)/tau_k
    // di_slow/dt = omega_slow i_fast

    function automatic real fast(input real lagged);
        return i_half * $tanh(lagged / (2.0 * n_ut));
    endfunction

    task automatic derivatives(input real vi, input real vo, input real vl, input real is,
                               output real dvi, output real dvo, output real dvl,
                               output real dis);
        real input_current, output_current, fast_current;
        fast_current   = fast(vl);
        input_current  = fast_current + is;
        output_current = -g_m * vi - vo / r_out;
        dvi = ((c_out + c_f) * input_current + (c_f + c_x) * output_current) / det;
        dvo = (c_f * input_current + (c_in + c_f) * output_current) / det;
        dvl = (vo - vl) / tau_k;
        dis = omega_slow * fast_current;
    endtask

    // Heun step of STEP_NS
    task automatic advance();
        real h, k1i, k1o, k1l, k1s, k2i, k2o, k2l, k2s;
        h = STEP_NS * 1e-9;
        derivatives(v_in, v_out, v_lag, i_slow, k1i, k1o, k1l, k1s);
        derivatives(v_in + h * k1i, v_out + h * k1o, v_lag + h * k1l, i_slow + h * k1s,
                    k2i, k2o, k2l, k2s);
        v_in   = v_in   + 0.5 * h * (k1i + k2i);
        v_out  = v_out  + 0.5 * h * (k1o + k2o);
        v_lag  = v_lag  + 0.5 * h * (k1l + k2l);
        i_slow = i_slow + 0.5 * h * (k1s + k2s);
    endtask

    // A charge on the input node is a step of both nodes, from the same
    // capacitance matrix; electrons drive the output up.
    task automatic inject(input real electrons);
        real charge;
        charge = -electrons * Q_E;
        v_in  = v_in  + (c_out + c_f) * charge / det;
        v_out = v_out + c_f * charge / det;
    endtask

    // Between injections the fast loop is settled, i_fast = -i_slow, so the
    // slow loop decays at omega_slow and holds the output at the level that
    // the return needs.
    task automatic settle(input real gap_ns);
        real ratio;
        i_slow = i_slow * $exp(-omega_slow * gap_ns * 1e-9);
        ratio  = -i_slow / i_half;
        if (ratio > 0.99)
            ratio = 0.99;
        if (ratio < -0.99)
            ratio = -0.99;
        v_lag = n_ut * $ln((1.0 + ratio) / (1.0 - ratio));
        v_out = v_lag;
        v_in  = -v_out / (g_m * r_out);
    endtask

    // ---------------------------------------------------------------------------
    // Discriminator
    // ---------------------------------------------------------------------------

    task automatic discriminate();
        real level;
        level = v_out + noise;
        trip  = vth_v + (real'(code) - 8.0) * (code < 4'd8 ? step_low_v : step_high_v);
        if (!hit && level > trip)
            hit = 1'b1;
        else if (hit && level < trip - hyst_v)
            hit = 1'b0;
    endtask

    // ---------------------------------------------------------------------------
    // Time steps while a pulse is alive
    // ---------------------------------------------------------------------------

    // only 0-1 and 1-0 changes inject; the first value of inj does not
    logic level = 1'b0;

    always @(inj)
        if (inj !== level && (inj === 1'b0 || inj === 1'b1)) begin
            level  = inj;
            edges  = edges + 1;
            rising = inj;
        end

    initial begin
        real held, decay;
        int  remaining;

        hit     = 1'b0;
        v_in    = 0.0;
        v_out   = 0.0;
        v_lag   = 0.0;
        i_slow  = 0.0;
        noise   = 0.0;
        edges   = 0;
        seen    = 0;
        last_ns = 0.0;
        state   = 32'h9e3779b9;
        #0;
        state = state ^ seed;
        if (state == 0)
            state = 32'h1;

        forever begin
            wait (edges != seen);
            n_ut = i_half / (2.0 * g_k);
            det  = (c_in + c_f) * (c_out + c_f) - c_f * (c_f + c_x);
            settle($realtime - last_ns);

            // Noise through two equal lags, so that it is smooth as shaped
            // noise is, and does not cross the trip more often than that. The
            // pair starts from its stationary distribution.
            noise       = noise_v * gaussian();
            noise_first = noise + noise_v * gaussian();
            decay       = $exp(-2.0 * STEP_NS * 1e-9 / tau_noise);
            remaining   = 0;

            while (remaining < WINDOW_NS) begin
                if (edges != seen) begin
                    seen = edges;
                    inject(rising ? q_inj_e : -q_inj_e);
                    remaining = 0;
                end
                discriminate();
                #(STEP_NS);
                advance();

                // Holes from the return edge drive the output down and
                // cannot trip, so that window runs without noise.
                if (rising) begin
                    held        = noise_first * decay;
                    noise_first = held + 1.4142135623730951 * noise_v
                                  * $sqrt(1.0 - decay * decay) * gaussian();
                    noise       = noise * decay + noise_first * (1.0 - decay);
                end else begin
                    noise = 0.0;
                end
                remaining = remaining + 1;
            end

            noise = 0.0;
            discriminate();
            last_ns = $realtime;
        end
    end

endmodule
