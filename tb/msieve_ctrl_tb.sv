// msieve_ctrl driving the real-number model of the macro, checked against the sequencing rules.
`timescale 1ns / 1ps

module msieve_ctrl_tb;

    localparam real HALF_PERIOD = 15258.789;   // 32.768 kHz
    // Inputs change in the middle of the low phase, so a request reaches an output
    // register exactly three edges later (two synchroniser stages and the register).
    localparam int LATENCY = 3;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n;
    logic       avdd_good = 1'b0;
    logic [2:0] code_in = 3'd0;
    logic       code_write = 1'b0;
    logic       lp_mode = 1'b0;
    logic       test_mode = 1'b0;
    wire  [2:0] code;
    wire        settle, lp_en, buf_en, inj_en;

    int failures = 0;

    msieve_ctrl dut (.*);

    // MACRO MODEL
    // Typical characterisation values, typed from the model bench's typical run in
    // build/datasheet/model_typical (24 Dec 2026). The model's noise is left off here, so the
    // response checks see the tone alone.
    localparam real G4 = 55.9322e-9;
    localparam real VREF = 0.3;
    localparam real TONE_HZ = 2000.0;     // above f0 at every code, so the swing rises with code
    localparam real TONE_AMPLITUDE = 0.02;

    real vin, vin_lp, vref, iinj, vo, tbus;

    monotone_sieve #(
        .G4(G4), .LINEAR_RANGE(2.93542176), .GOUT_P(1.28008e-9), .GOUT_N(0.295692e-9),
        .C_SLOT(0.22121e-12), .ISET4(19.9068e-9), .C_UNIT(2.49981e-12),
        .CM_SLOPE(-0.208295147), .VDD(0.6), .IQ_P(30.7577346e-9), .IQ_N(7.68975285e-9),
        .KNEE_HIGH_P(0.0254119902), .KNEE_LOW_P(0.0285845846),
        .KNEE_HIGH_N(0.025624758), .KNEE_LOW_N(0.0286161335)
    ) macro (
        .vin(vin), .vin_lp(vin_lp), .vref(vref), .iinj(iinj), .code(code), .lp_en(lp_en),
        .buf_en(buf_en), .inj_en(inj_en), .settle(settle), .vo(vo), .tbus(tbus)
    );

    // The tone moves half a model step away from the model's own updates.
    initial begin
        vref = VREF;
        vin_lp = VREF;
        iinj = macro.INJ_DC;
        vin = VREF;
        #500;
        forever begin
            vin = VREF + TONE_AMPLITUDE * $sin(2.0 * 3.141592653589793 * TONE_HZ * $realtime * 1e-9);
            #1000;
        end
    end

    always #(HALF_PERIOD) if (clock_on) clk = ~clk;

    // HELPERS
    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ns: %s", $time, message);
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Move to the middle of the low phase, away from any edge.
    task automatic mid_cycle;
        @(negedge clk);
        #(HALF_PERIOD / 2);
    endtask

    function automatic real absolute(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    typedef enum int {SETTLE, LP_EN, BUF_EN, INJ_EN} pin_t;

    function automatic logic pin(input pin_t name);
        case (name)
            SETTLE:  return settle;
            LP_EN:   return lp_en;
            BUF_EN:  return buf_en;
            INJ_EN:  return inj_en;
            default: return 1'bx;
        endcase
    endfunction

    // Edges until an output reaches a level, or limit + 1 when it never does.
    task automatic edges_until(input pin_t name, input logic level, input int limit,
                               output int count);
        count = 0;
        while (pin(name) !== level && count <= limit) begin
            @(posedge clk);
            #1;
            count++;
        end
    endtask

    function automatic bit unknown_outputs;
        return (^{code, settle, lp_en, buf_en, inj_en}) === 1'bx;
    endfunction

    task automatic check_reset_values(input string when);
        if (unknown_outputs())
            fail($sformatf("%s: X or Z on an output (code %b settle %b lp_en %b buf_en %b inj_en %b)",
                           when, code, settle, lp_en, buf_en, inj_en));
        else if (code !== 3'd4 || settle !== 1'b1 || lp_en !== 1'b0 || buf_en !== 1'b0 || inj_en !== 1'b0)
            fail($sformatf("%s: code %0d settle %b lp_en %b buf_en %b inj_en %b, not the reset values",
                           when, code, settle, lp_en, buf_en, inj_en));
    endtask

    // MONITORS
    // After the first reset every output must be known at every clock edge.
    bit reset_seen = 1'b0;
    int unknown_count = 0;

    always @(posedge clk) begin
        #1;
        if (reset_seen && unknown_outputs()) begin
            unknown_count++;
            if (unknown_count <= 5) fail("X or Z on an output after reset");
        end
    end

    always @(posedge clk) begin
        #1;
        if (inj_en === 1'b1 && buf_en !== 1'b1) fail("inj_en high while buf_en is low");
    end

    // tbus is a NaN while the buffer is off, and follows vo once it is on.
    int buffer_on_edges = 0;

    always @(posedge clk) begin
        #1;
        buffer_on_edges = (buf_en === 1'b1) ? buffer_on_edges + 1 : 0;
        if (reset_seen && buf_en === 1'b0 && tbus == tbus) fail("tbus driven while buf_en is low");
        if (buffer_on_edges > 2 && !(absolute(tbus - vo) < 1e-3))
            fail($sformatf("tbus %.4f V while vo is %.4f V with the buffer on", tbus, vo));
    end

    // Every change of the code pins must land on the word being written.
    logic [2:0] expected_code = 3'd4;
    int         code_changes = 0;
    bit         code_watch = 1'b0;

    always @(code)
        if (code_watch) begin
            code_changes++;
            if (code !== expected_code)
                fail($sformatf("code pins show %b while %b is written", code, expected_code));
        end

    // SEQUENCES
    task automatic settle_after_rise(input string when);
        int count;
        mid_cycle();
        avdd_good = 1'b1;
        edges_until(SETTLE, 1'b0, LATENCY + 70, count);
        if (count != LATENCY + 64)
            fail($sformatf("%s: settle fell %0d edges after avdd_good rose, expected %0d",
                           when, count, LATENCY + 64));
    endtask

    task automatic write_code(input logic [2:0] value);
        mid_cycle();
        expected_code = value;
        code_changes = 0;

        // bits settle one at a time before the strobe
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            code_in[bit_index] = value[bit_index];
            #1000;
        end
        code_write = 1'b1;
        edges(3);
        code_write = 1'b0;
        edges(4);

        // a new word without a strobe must not reach the pins
        code_in = ~value;
        edges(6);
        if (code !== value) fail($sformatf("code %b after writing %b", code, value));
        if (code_changes != 1)
            fail($sformatf("writing %b changed the code pins %0d times", value, code_changes));
        if (!(absolute(macro.g / (G4 * (value + 1) / 5.0) - 1.0) < 1e-9))
            fail($sformatf("the model's slot g is %.4g nS after writing %0d", 1e9 * macro.g, value));
    endtask

    // Swing of vo at the tone over a whole number of its periods, after the model has
    // settled on the new code (30 ms, four time constants at code 0).
    task automatic tone_swing(output real amplitude);
        real in_phase, quadrature, t;
        in_phase = 0.0;
        quadrature = 0.0;
        #30.0e6;
        repeat (10000) begin
            #1000;
            t = $realtime * 1e-9;
            in_phase += (vo - VREF) * $sin(2.0 * 3.141592653589793 * TONE_HZ * t);
            quadrature += (vo - VREF) * $cos(2.0 * 3.141592653589793 * TONE_HZ * t);
        end
        amplitude = 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / 10000.0;
    endtask

    task automatic test_entry_and_exit;
        int count, wait_count;
        mid_cycle();
        test_mode = 1'b1;
        edges_until(BUF_EN, 1'b1, LATENCY + 4, count);
        if (count != LATENCY)
            fail($sformatf("buf_en rose %0d edges after test entry, expected %0d", count, LATENCY));
        if (inj_en !== 1'b0) fail("inj_en high together with buf_en on test entry");
        edges_until(INJ_EN, 1'b1, 70, wait_count);
        if (wait_count != 64)
            fail($sformatf("inj_en rose %0d edges after buf_en, expected 64", wait_count));
        edges(20);

        mid_cycle();
        test_mode = 1'b0;
        edges_until(INJ_EN, 1'b0, LATENCY + 4, count);
        if (count != LATENCY)
            fail($sformatf("inj_en fell %0d edges after test exit, expected %0d", count, LATENCY));
        if (buf_en !== 1'b1) fail("buf_en fell together with inj_en on test exit");
        edges_until(BUF_EN, 1'b0, 8, wait_count);
        if (wait_count != 2)
            fail($sformatf("buf_en fell %0d edges after inj_en, expected 2", wait_count));
    endtask

    // A request shorter than the wait never closes the injection switch.
    task automatic short_test_request;
        int count;
        mid_cycle();
        test_mode = 1'b1;
        edges(20);
        test_mode = 1'b0;
        edges_until(BUF_EN, 1'b0, LATENCY + 6, count);
        if (count != LATENCY + 2)
            fail($sformatf("buf_en fell %0d edges after a short test request ended, expected %0d",
                           count, LATENCY + 2));
        if (inj_en !== 1'b0) fail("inj_en rose on a test request shorter than 64 cycles");
    endtask

    // MAIN
    // Each write changes every bit at least once across the sequence, and four of
    // them flip all three bits.
    localparam logic [23:0] WRITE_ORDER = {3'd5, 3'd2, 3'd6, 3'd1, 3'd7, 3'd0, 3'd4, 3'd3};
    int count;
    real swing, previous_swing;
    logic [2:0] previous_code;

    initial begin
        // ASYNCHRONOUS RESET, NO CLOCK
        rst_n = 1'b0;
        #1000;
        check_reset_values("reset without a clock");

        clock_on = 1'b1;
        edges(4);
        check_reset_values("reset with the clock running");
        reset_seen = 1'b1;

        mid_cycle();
        rst_n = 1'b1;
        edges(3);
        check_reset_values("just after reset");

        // RAIL LATE BY 5 MS
        // settle is checked at every edge while the rail is low
        repeat (int'(5.0e6 / (2.0 * HALF_PERIOD))) begin
            @(posedge clk);
            #1;
            if (settle !== 1'b1) fail("settle low while avdd_good is low");
        end
        settle_after_rise("rail up 5 ms after reset");
        edges(10);
        if (settle !== 1'b0) fail("settle rose again with the rail steady");

        // RAIL CYCLED WITHOUT RESET
        mid_cycle();
        avdd_good = 1'b0;
        edges_until(SETTLE, 1'b1, LATENCY + 4, count);
        if (count != LATENCY)
            fail($sformatf("settle rose %0d edges after the rail dropped, expected %0d", count, LATENCY));
        edges(20);
        settle_after_rise("rail restored after a drop");

        // a second drop in the middle of the count restarts it
        mid_cycle();
        avdd_good = 1'b0;
        edges(10);
        mid_cycle();
        avdd_good = 1'b1;
        edges(30);
        mid_cycle();
        avdd_good = 1'b0;
        edges(5);
        settle_after_rise("rail restored during the count");

        // CODE WRITES
        // Above f0 the band-pass passes more of the tone as f0 rises with the code,
        // and neighbouring codes differ by 12% or more.
        tone_swing(swing);
        previous_code = code;
        code_watch = 1'b1;
        for (int index = 0; index < 8; index++) begin
            logic [2:0] value;
            value = WRITE_ORDER[3 * index +: 3];
            write_code(value);
            previous_swing = swing;
            tone_swing(swing);
            if (value > previous_code ? swing < 1.05 * previous_swing : swing > previous_swing / 1.05)
                fail($sformatf("vo swing %.3f mV at code %0d after %.3f mV at code %0d",
                               1e3 * swing, value, 1e3 * previous_swing, previous_code));
            previous_code = value;
        end
        code_watch = 1'b0;

        // LOW-PASS INPUT
        mid_cycle();
        lp_mode = 1'b1;
        edges_until(LP_EN, 1'b1, LATENCY + 4, count);
        if (count != LATENCY)
            fail($sformatf("lp_en rose %0d edges after lp_mode, expected %0d", count, LATENCY));
        mid_cycle();
        lp_mode = 1'b0;
        edges_until(LP_EN, 1'b0, LATENCY + 4, count);
        if (count != LATENCY)
            fail($sformatf("lp_en fell %0d edges after lp_mode, expected %0d", count, LATENCY));

        // TEST MODE
        test_entry_and_exit();
        short_test_request();
        test_entry_and_exit();

        // RESET IN THE MIDDLE OF TEST MODE
        mid_cycle();
        test_mode = 1'b1;
        lp_mode = 1'b1;
        edges(80);
        mid_cycle();
        rst_n = 1'b0;
        #1000;
        check_reset_values("reset asserted in test mode");
        test_mode = 1'b0;
        lp_mode = 1'b0;
        edges(3);
        rst_n = 1'b1;
        edges(3);
        check_reset_values("after the second reset");

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #2.0e9;
        fail("testbench timed out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
