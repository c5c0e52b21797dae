// Code and mode sequencing of the monotone-sieve band-pass on the always-on clock.
module msieve_ctrl (
    input  logic       clk,         // 32.768 kHz always-on
    input  logic       rst_n,
    input  logic       avdd_good,   // 0.6 V rail valid, asynchronous
    input  logic [2:0] code_in,
    input  logic       code_write,
    input  logic       lp_mode,
    input  logic       test_mode,
    output logic [2:0] code,
    output logic       settle,
    output logic       lp_en,
    output logic       buf_en,
    output logic       inj_en
);

    localparam logic [2:0] RESET_CODE = 3'd4;
    localparam int SETTLE_CYCLES = 64;
    localparam int INJECT_CYCLES = 64;

    // RESET SYNCHRONISER
    // Reset asserts at once and releases on a clock edge, so no register sees
    // rst_n rise inside its recovery window.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // INPUT SYNCHRONISERS
    logic [1:0] avdd_sync, lp_sync, test_sync, write_sync;
    logic       write_seen;   // write_sync[1] one cycle later

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            avdd_sync  <= '0;
            lp_sync    <= '0;
            test_sync  <= '0;
            write_sync <= '0;
            write_seen <= 1'b0;
        end else begin
            avdd_sync  <= {avdd_sync[0], avdd_good};
            lp_sync    <= {lp_sync[0], lp_mode};
            test_sync  <= {test_sync[0], test_mode};
            write_sync <= {write_sync[0], code_write};
            write_seen <= write_sync[1];
        end

    // CODE REGISTER
    // Only the strobe is synchronised. code_in is taken as a whole word on the third
    // clock edge after the strobe is first sampled (two synchroniser flops, then the
    // edge detector), so code_in must be held for at least four clock periods after
    // the strobe rises, and the strobe must stay high for at least two clock periods.
    // Synchronising each bit on its own could let the bits land in different cycles
    // and show a mixed word on the code pins.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                          code <= RESET_CODE;
        else if (write_sync[1] && !write_seen) code <= code_in;

    // SETTLE PULSE
    // The count clears whenever the synchronised rail is low, so a rail that drops
    // and returns without a reset gets the whole pulse again.
    logic [6:0] settle_count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            settle_count <= '0;
            settle       <= 1'b1;
        end else if (!avdd_sync[1]) begin
            settle_count <= '0;
            settle       <= 1'b1;
        end else begin
            if (settle_count != SETTLE_CYCLES) settle_count <= settle_count + 1'b1;
            settle <= (settle_count != SETTLE_CYCLES);
        end

    // LOW-PASS INPUT
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) lp_en <= 1'b0;
        else          lp_en <= lp_sync[1];

    // TEST MODE
    // buf_en rises with the synchronised request and inj_en 64 cycles later.
    // On exit inj_en falls first and buf_en follows two cycles later, so the
    // injection switch is never closed onto bp with the buffer unpowered.
    logic [6:0] inject_count;
    logic [1:0] test_tail;    // request delayed by one and two cycles

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            inject_count <= '0;
            test_tail    <= '0;
            buf_en       <= 1'b0;
            inj_en       <= 1'b0;
        end else begin
            test_tail <= {test_tail[0], test_sync[1]};
            buf_en    <= test_sync[1] || (|test_tail);
            if (!test_sync[1]) begin
                inject_count <= '0;
                inj_en       <= 1'b0;
            end else begin
                if (inject_count != INJECT_CYCLES) inject_count <= inject_count + 1'b1;
                inj_en <= (inject_count == INJECT_CYCLES);
            end
        end

endmodule
