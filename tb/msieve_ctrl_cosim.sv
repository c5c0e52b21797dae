// Pin vectors of msieve_ctrl for an ngspice d_cosim instance.
`timescale 1ns / 1ns

module msieve_ctrl_cosim (
    input  logic [8:0] pins_in,    // clk rst_n avdd_good code_in[2:0] code_write lp_mode test_mode
    output logic [6:0] pins_out    // code[2:0] settle lp_en buf_en inj_en, code[2] and settle inverted
);

    // The shim hands over the first bit of each d_cosim vector as the most
    // significant one, so the concatenations below list the pins in deck order.
    // d_cosim holds its outputs at zero until Icarus starts at the first time step,
    // which includes the operating point. code[2] and settle leave inverted, so an
    // all-zero vector reads as the reset values once the deck's bridges invert
    // them back.
    localparam logic [6:0] RESET_HIGH = 7'b1001000;

    logic       clk, rst_n, avdd_good, code_write, lp_mode, test_mode;
    logic [2:0] code_in, code;
    logic       settle, lp_en, buf_en, inj_en;

    assign {clk, rst_n, avdd_good, code_in, code_write, lp_mode, test_mode} = pins_in;
    assign pins_out = {code, settle, lp_en, buf_en, inj_en} ^ RESET_HIGH;

    msieve_ctrl ctrl (.*);

endmodule
