// -----------------------------------------------------------------------------
// reset_test.sv    cal_logic outputs known after reset, Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

    localparam int PERIOD              = 1000;
    localparam int THRESHOLD           = 41;
    localparam int DONE_CLOCK          = 442;
    localparam int TEST_DECISION_CLOCK = 92;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_en = 1'b0;
    logic [5:0] test_code = 6'd0;
    logic       cmp = 1'b0;
    logic       clock_on = 1'b0;
    logic [5:0] trim;
    logic       half, az, strobe, cal, hold, done, cmp_out;

    logic [12:0] outputs;
    logic [12:0] unknown_seen = '0;
    int          sequence_failures = 0;
    int          unknown_count;
    int          edge_count;
    int          decision_clock;
    logic        strobe_before;

    cal_logic dut (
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

    assign outputs = {trim, half, az, strobe, cal, hold, done, cmp_out};

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // comparator stand-in: latches at strobe, high when the code is too high
    always @(posedge strobe) cmp <= (trim > THRESHOLD);

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check_known(input string where);
        for (int i = 0; i < 13; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown_seen[i])
                    $display("unknown output bit %0d %s at %0t", i, where, $time);
                unknown_seen[i] = 1'b1;
            end
        end
    endtask

    task automatic expect_value(input string name, input int seen, input int wanted);
        if (seen != wanted) begin
            $display("%s is %0d, expected %0d", name, seen, wanted);
            sequence_failures++;
        end
    endtask

    task automatic check_reset_state(input string where);
        check_known(where);
        expect_value({"trim ", where}, trim, 6'b100000);
        expect_value({"hold ", where}, hold, 1);
        expect_value({"cal ", where}, cal, 1);
        expect_value({"done ", where}, done, 0);
        expect_value({"az ", where}, az, 0);
        expect_value({"strobe ", where}, strobe, 0);
    endtask

    // known outputs on every falling edge once reset has been applied
    always @(negedge clk) if (edge_count >= 0) check_known("while clocked");

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        edge_count = -1;

        // reset before any clock
        #1 rst_n = 1'b0;
        #1 check_reset_state("after reset, no clock");

        // clock under reset, release inside clock 0
        clock_on = 1'b1;
        repeat (5) @(posedge clk);
        check_reset_state("after clocks in reset");
        #(PERIOD / 4) rst_n = 1'b1;
        edge_count = 0;

        // calibration to done
        @(posedge clk);
        while (!done && edge_count < 600) begin
            @(posedge clk);
            edge_count++;
            #1;
        end
        expect_value("done clock", edge_count, DONE_CLOCK);
        expect_value("final code", trim, THRESHOLD);
        expect_value("half after done", half, 0);
        expect_value("cal after done", cal, 0);

        // reset in mid-calibration, applied between edges
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (200) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 check_reset_state("after reset in calibration");

        // test mode from reset, first decision registered at clock 2 + 90
        test_en   = 1'b1;
        test_code = 6'd17;
        #(PERIOD / 4) rst_n = 1'b1;
        edge_count = 0;
        decision_clock = -1;
        @(posedge clk);
        while (decision_clock < 0 && edge_count < 200) begin
            strobe_before = strobe;
            @(posedge clk);
            edge_count++;
            #1 if (strobe_before && !strobe) decision_clock = edge_count;
        end
        expect_value("test decision clock", decision_clock, TEST_DECISION_CLOCK);
        expect_value("test trim", trim, 17);
        expect_value("test half", half, 0);
        expect_value("test cal", cal, 0);

        // reset during test mode
        #(PERIOD / 4) rst_n = 1'b0;
        #1 check_reset_state("after reset in test mode");
        clock_on = 1'b0;

        unknown_count = 0;
        for (int i = 0; i < 13; i++) unknown_count += unknown_seen[i];
        $display("reset_unknown_outputs = %0d", unknown_count);
        $display("sequence_failures = %0d", sequence_failures);
        if (unknown_count != 0 || sequence_failures != 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
