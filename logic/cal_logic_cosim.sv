// -----------------------------------------------------------------------------
// cal_logic_cosim.sv    cal_logic with vector ports for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen orders ports as Verilator declares them, so the d_cosim instance
// reaches the logic through exactly one input and one output vector. Element 0
// of a d_cosim port list is the most significant bit of its vector.
//
// hold leaves inverted, as hold_n. Verilator drives every output low until
// the first clock edge, so the operating point then sees hold asserted and
// both integrators with a DC path, as the reset state has them.

module cal_logic_cosim (
    input  logic [9:0]  pins_in,
    output logic [12:0] pins_out
);

    logic       clk, rst_n, test_en, cmp;
    logic [5:0] test_code;
    logic [5:0] trim;
    logic       half, az, strobe, cal, hold, done, cmp_out;

    assign {clk, rst_n, test_en, test_code, cmp} = pins_in;
    assign pins_out = {trim, half, az, strobe, cal, ~hold, done, cmp_out};

    cal_logic logic_core (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_en   (test_en),
        .test_code (test_code),
        .cmp       (cmp),
        .trim      (trim),
        .half      (half),
        .az        (az),
        .strobe    (strobe),
        .cal       (cal),
        .hold      (hold),
        .done      (done),
        .cmp_out   (cmp_out)
    );

endmodule
