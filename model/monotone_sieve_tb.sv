// Multitone, single-tone or no drive of the band-pass model at vin, with vin and vo written to a table.
`timescale 1ns / 1ps

module monotone_sieve_tb #(
    parameter real G4 = 54e-9,
    parameter real LINEAR_RANGE = 0.3,
    parameter real CM_SLOPE = -0.21,
    parameter real GOUT_P = 0.3e-9,
    parameter real GOUT_N = 0.2e-9,
    parameter real GOUT_OFF = 0.3e-9,
    parameter real C_SLOT = 0.5e-12,
    parameter real ISET4 = 20e-9,
    parameter real VDD = 0.6,
    parameter real IQ_P = 30.8e-9,
    parameter real IQ_N = 7.7e-9,
    parameter real KNEE_HIGH_P = 25e-3,
    parameter real KNEE_LOW_P = 29e-3,
    parameter real KNEE_HIGH_N = 26e-3,
    parameter real KNEE_LOW_N = 29e-3,
    parameter real C_UNIT = 2.5e-12,
    parameter real VREF = 0.3,
    parameter real STEP = 1e-6,
    parameter integer TRAPEZOIDAL = 1,
    parameter real NOISE_DENSITY = 0.0,
    parameter integer SEED = 1,
    parameter real BASE_HZ = 50.0,        // tones are harmonics 3 5 7 9 12 16 of this
    parameter real TONE_HZ = 0.0,         // one tone at this frequency in place of the six
    parameter real AMPLITUDE = 0.005,     // each tone (V)
    parameter real SETTLE_TIME = 0.02,
    parameter real RECORD_TIME = 2.0 / BASE_HZ,
    parameter integer DECIMATE = 10
) ();

    localparam real PI = 3.141592653589793;

    real vin, vin_lp, vref, iinj, vo, tbus;
    logic [2:0] code = 3'd4;
    logic lp_en = 1'b0, buf_en = 1'b0, inj_en = 1'b0, settle = 1'b0;

    monotone_sieve #(
        .G4(G4), .LINEAR_RANGE(LINEAR_RANGE), .CM_SLOPE(CM_SLOPE), .GOUT_P(GOUT_P), .GOUT_N(GOUT_N),
        .GOUT_OFF(GOUT_OFF), .C_SLOT(C_SLOT), .ISET4(ISET4), .C_UNIT(C_UNIT),
        .VDD(VDD), .IQ_P(IQ_P), .IQ_N(IQ_N), .KNEE_HIGH_P(KNEE_HIGH_P), .KNEE_LOW_P(KNEE_LOW_P),
        .KNEE_HIGH_N(KNEE_HIGH_N), .KNEE_LOW_N(KNEE_LOW_N),
        .NOISE_DENSITY(NOISE_DENSITY), .SEED(SEED), .STEP(STEP), .TRAPEZOIDAL(TRAPEZOIDAL)
    ) dut (
        .vin(vin), .vin_lp(vin_lp), .vref(vref), .iinj(iinj), .code(code), .lp_en(lp_en),
        .buf_en(buf_en), .inj_en(inj_en), .settle(settle), .vo(vo), .tbus(tbus)
    );

    integer harmonics [0:5] = '{3, 5, 7, 9, 12, 16};
    integer file, step, k;
    real t, drive;

    initial begin
        vref = VREF;
        vin_lp = VREF;
        iinj = 0.0;
        vin = VREF;
        file = $fopen("model.dat", "w");
        $fdisplay(file, "time vin vo");

        // DRIVE AND RECORD
        // The input is set half a step ahead of the model's own update, so both see
        // the same sample.
        #(STEP * 0.5e9);
        for (step = 0; t < SETTLE_TIME + RECORD_TIME; step = step + 1) begin
            t = step * STEP;
            drive = 0.0;
            if (TONE_HZ > 0.0)
                drive = AMPLITUDE * $sin(2 * PI * TONE_HZ * t);
            else
                for (k = 0; k < 6; k = k + 1) drive = drive + AMPLITUDE * $sin(2 * PI * BASE_HZ * harmonics[k] * t);
            vin = VREF + drive;
            if (t >= SETTLE_TIME && step % DECIMATE == 0) $fdisplay(file, "%.9e %.9e %.9e", t, vin, vo);
            #(STEP * 1e9);
        end
        $fclose(file);
        $finish;
    end

endmodule
