// Real-number model of the monotone-sieve gm-C band-pass macro.
`timescale 1ns / 1ps

module monotone_sieve #(
    // OTA SLOTS
    parameter real G4 = 54e-9,            // slot transconductance at code 4 (S)
    parameter real LINEAR_RANGE = 0.3,    // slot-input linear range of the KJ stage (V)
    parameter real CM_SLOPE = -0.21,      // relative change of slot gain per volt of slot common mode (1/V)
    parameter real GOUT_P = 0.3e-9,       // outp output conductance (S)
    parameter real GOUT_N = 0.2e-9,       // outn output conductance (S)
    parameter real GOUT_OFF = 0.3e-9,     // OTA3 seen through the open T-switch (S)
    parameter real C_SLOT = 0.5e-12,      // input capacitance of one slot (F)
    parameter real ISET4 = 20e-9,         // bank output at code 4 (A)

    // OUTPUT STAGES
    parameter real VDD = 0.6,
    parameter real IQ_P = 30.8e-9,        // quiescent current of each outp branch (A)
    parameter real IQ_N = 7.7e-9,         // quiescent current of each outn branch (A)
    parameter real KNEE_HIGH_P = 25e-3,   // outp source headroom scale below vdd (V)
    parameter real KNEE_LOW_P = 29e-3,    // outp sink headroom scale above vss (V)
    parameter real KNEE_HIGH_N = 26e-3,
    parameter real KNEE_LOW_N = 29e-3,

    // CAPACITORS AND LOADS
    parameter real C_UNIT = 2.5e-12,      // one cap_cmim unit (F)
    parameter real C_WIRE_BP = 60e-15,
    parameter real C_WIRE_LP = 50e-15,
    parameter real C_WIRE_VO = 50e-15,
    parameter real C_LOAD = 100e-15,      // comparator input

    // TEST PATH AND BUFFER
    parameter real INJ_GAIN = 0.125,
    parameter real INJ_DC = 32e-9,
    parameter real PIN_POLE_HZ = 50e3,
    parameter real BUF_POLE_HZ = 60e3,

    // NOISE
    parameter real NOISE_DENSITY = 0.0,   // white current noise into bp (A/rtHz)
    parameter integer SEED = 1,

    // INTEGRATION
    parameter real STEP = 1e-6,           // fixed time step (s)
    parameter integer TRAPEZOIDAL = 1     // 0 forward Euler, 1 explicit trapezoidal (Heun)
) (
    input  real vin,
    input  real vin_lp,
    input  real vref,
    input  real iinj,
    input  logic [2:0] code,
    input  logic lp_en,
    input  logic buf_en,
    input  logic inj_en,
    input  logic settle,
    output real vo,
    output real tbus
);

    localparam real PI = 3.141592653589793;
    localparam real C1 = 4 * C_UNIT;
    localparam real C2 = 16 * C_UNIT;

    // NODE CAPACITANCES
    // bp carries three slots (OTA1 twice, OTA2 once), lp two (OTA2) and vo two (OTA4).
    localparam real C_BP = C2 + 3 * C_SLOT + C_WIRE_BP;
    localparam real C_LP = C1 + 2 * C_SLOT + C_WIRE_LP;
    localparam real C_VO = 2 * C_SLOT + C_WIRE_VO + C_LOAD;

    // A real net has no z, so tbus reads as a NaN while the buffer is off.
    real high_z;
    real bp, lp, vo_state, vo_target, pin, tbus_state;
    real g;
    integer seed_state;

    initial begin
        high_z = $bitstoreal(64'h7ff8_0000_0000_0000);
        bp = 0.0;
        lp = 0.0;
        vo_state = 0.0;
        vo_target = 0.0;
        pin = 0.0;
        tbus_state = 0.0;
        seed_state = SEED;
    end

    // SLOT CURRENT
    // u is the slot sum of the + side less that of the - side, and w the mean of the
    // two sums, in volts at the slots. The bulk-driven gain moves with the common mode
    // of the bulks, which gives the stage its second-order term.
    function automatic real kj(input real u, input real w);
        kj = g * LINEAR_RANGE * $tanh(u / LINEAR_RANGE) * (1.0 + CM_SLOPE * w);
    endfunction

    // OUTPUT STAGE
    // The pMOS source carries iq + k/2 and the nMOS sink iq - k/2, neither beyond the
    // two tails (2 iq), and each loses the share exp(-headroom / knee) of its current
    // as its drain nears its own rail. The sum is written as k less the two losses so
    // that a large iq cancels exactly. Past the rail the loss goes on as a straight
    // line, because the exponential there would make the fixed step unstable.
    function automatic real loss(input real headroom, input real knee);
        loss = headroom > 0.0 ? $exp(-headroom / knee) : 1.0 - headroom / knee;
    endfunction

    function automatic real stage(input real k, input real v, input real iq, input real knee_high, input real knee_low);
        real source_loss, sink_loss;
        if (k > 2 * iq) k = 2 * iq;
        if (k < -2 * iq) k = -2 * iq;
        source_loss = loss(VDD - vref - v, knee_high);
        sink_loss = loss(vref + v, knee_low);
        stage = k * (1.0 - (source_loss + sink_loss) / 2) + iq * (sink_loss - source_loss);
    endfunction

    function automatic real outp(input real k, input real v);
        outp = stage(k, v, IQ_P, KNEE_HIGH_P, KNEE_LOW_P) - GOUT_P * v;
    endfunction

    function automatic real outn(input real k, input real v);
        outn = stage(k, v, IQ_N, KNEE_HIGH_N, KNEE_LOW_N) - GOUT_N * v;
    endfunction

    // NODE CURRENTS
    // The states are offsets from vref.
    function automatic real bp_current(input real bp_now, input real lp_now, input real vin_now, input real noise);
        bp_current = outp(kj(2 * lp_now - bp_now - vin_now, lp_now + (bp_now + vin_now) / 2), bp_now) + noise;
    endfunction

    function automatic real lp_current(input real bp_now, input real lp_now, input real vin_lp_now, input logic enable);
        real ota3;
        ota3 = enable ? outp(kj(vin_lp_now, vin_lp_now / 2), lp_now) : -GOUT_OFF * lp_now;
        lp_current = outn(-kj(2 * bp_now, bp_now) / 4, lp_now) + ota3;
    endfunction

    // OTA1 against OTA4, which ties vo to bp within 1/(2g)
    function automatic real vo_current(input real bp_now, input real vo_now);
        vo_current = outp(kj(2 * bp_now, bp_now), vo_now) + outp(kj(-2 * vo_now, vo_now), vo_now);
    endfunction

    // TIME STEP
    real vin_now, vin_lp_now, injected, noise, ibp, ilp, ibp_end, ilp_end, bp_guess, lp_guess;
    real low, high, current, conductance, trial, last_target, last_current;
    integer iteration;
    logic converged;

    always #(STEP * 1e9) begin
        g = G4 * (code + 1) / 5.0;
        vin_now = vin - vref;
        vin_lp_now = vin_lp - vref;

        // test path, 8:1 onto bp behind the pin pole
        pin = pin + (iinj - pin) * (1.0 - $exp(-2 * PI * PIN_POLE_HZ * STEP));
        injected = inj_en ? INJ_GAIN * (pin - INJ_DC) : 0.0;

        noise = 0.0;
        if (NOISE_DENSITY > 0.0)
            noise = NOISE_DENSITY * $dist_normal(seed_state, 0, 1000) / 1000.0 / $sqrt(2 * STEP);

        if (!settle) begin
            ibp = bp_current(bp, lp, vin_now, noise) + injected;
            ilp = lp_current(bp, lp, vin_lp_now, lp_en);
            bp_guess = bp + STEP * ibp / C_BP;
            lp_guess = lp + STEP * ilp / C_LP;
            if (TRAPEZOIDAL) begin
                ibp_end = bp_current(bp_guess, lp_guess, vin_now, noise) + injected;
                ilp_end = lp_current(bp_guess, lp_guess, vin_lp_now, lp_en);
                bp_guess = bp + STEP / 2 * (ibp + ibp_end) / C_BP;
                lp_guess = lp + STEP / 2 * (ilp + ilp_end) / C_LP;
            end
            bp = bp_guess;
            lp = lp_guess;
        end

        // VO
        // The pole of vo is near 200 kHz and would need a step of well under a
        // microsecond with Euler, so vo is stepped exactly towards its quasi-static
        // level. The secant method finds it from the last step's slope, inside a
        // bracket, because the current bends sharply near the rails.
        low = -vref - 0.2;
        high = VDD - vref + 0.2;
        if (!(conductance > 0.0)) conductance = 2 * g + 2 * GOUT_P;
        converged = 1'b0;
        for (iteration = 0; iteration < 60 && !converged; iteration = iteration + 1) begin
            current = vo_current(bp, vo_target);
            if (iteration > 0 && (last_current - current) / (vo_target - last_target) > 0.0)
                conductance = (last_current - current) / (vo_target - last_target);
            if (current > 0.0) low = vo_target; else high = vo_target;
            trial = vo_target + current / conductance;
            if (!(trial > low && trial < high)) trial = (low + high) / 2;
            converged = trial - vo_target < 1e-9 && vo_target - trial < 1e-9;
            last_target = vo_target;
            last_current = current;
            vo_target = trial;
        end
        vo_state = vo_target + (vo_state - vo_target) * $exp(-conductance * STEP / C_VO);

        // buffer pole
        tbus_state = tbus_state + (vo_state - tbus_state) * (1.0 - $exp(-2 * PI * BUF_POLE_HZ * STEP));
    end

    assign vo = vref + vo_state;
    assign tbus = buf_en ? vref + tbus_state : high_z;

endmodule
