// -----------------------------------------------------------------------------
// cal_logic.sv    successive-approximation offset trim and test mode
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [5:0] test_code,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       half,
    output logic       az,
    output logic       strobe,
    output logic       cal,
    output logic       hold,
    output logic       done,
    output logic       cmp_out
);

    // -------------------------------------------------------------------------
    // Schedule
    // -------------------------------------------------------------------------
    // Every slot ends at count 63. Slot 0 lasts 16 clocks and slots 1 to 6
    // decide trim bits 5 to 0. Slot 7 lasts 40 clocks with the final code
    // applied and the half cell released, so that vout has settled when done
    // rises. In test mode the first decision after a code is loaded waits
    // out a lead of 26 clocks, 90 clocks in all, then one every 64.

    localparam logic [5:0] SLOT_END      = 6'd63;
    localparam logic [5:0] SLOT_0_START  = 6'd48;
    localparam logic [5:0] FINAL_START   = 6'd24;
    localparam logic [5:0] TEST_START    = 6'd38;
    localparam logic [5:0] AZ_FIRST      = 6'd46;
    localparam logic [5:0] AZ_LAST       = 6'd61;
    localparam logic [2:0] LAST_BIT_SLOT = 3'd6;
    localparam logic [2:0] FINAL_SLOT    = 3'd7;
    localparam logic [5:0] FIRST_TRIAL   = 6'b100000;

    // -------------------------------------------------------------------------
    // Input synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic [1:0] test_sync;
    logic [5:0] code_meta;
    logic [5:0] code_sync;
    logic       run_n;
    logic       test_mode;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= 2'b00;
            test_sync  <= 2'b00;
            code_meta  <= 6'd0;
            code_sync  <= 6'd0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
            test_sync  <= {test_sync[0], test_en};
            code_meta  <= test_code;
            code_sync  <= code_meta;
        end
    end

    assign run_n     = reset_sync[1];
    assign test_mode = test_sync[1];

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    logic [5:0] count,   count_next;
    logic [2:0] slot,    slot_next;
    logic       testing, testing_next;
    logic       lead,    lead_next;
    logic [5:0] trim_next;
    logic       half_next, cal_next, hold_next, done_next, cmp_next;
    logic       deciding;

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    always_comb begin
        count_next   = count;
        slot_next    = slot;
        testing_next = testing;
        lead_next    = lead;
        trim_next    = trim;
        half_next    = half;
        cal_next     = cal;
        hold_next    = hold;
        done_next    = done;
        cmp_next     = cmp_out;

        if (hold) begin
            // first clock after reset release or restart
            hold_next = 1'b0;
            if (test_mode) begin
                testing_next = 1'b1;
                lead_next    = 1'b1;
                trim_next    = code_sync;
                count_next   = TEST_START;
                half_next    = 1'b0;
                cal_next     = 1'b0;
            end else begin
                count_next = SLOT_0_START;
            end

        end else if (testing) begin
            if (!test_mode) begin
                // restart calibration through one clock of hold
                testing_next = 1'b0;
                lead_next    = 1'b0;
                slot_next    = 3'd0;
                count_next   = SLOT_0_START;
                trim_next    = FIRST_TRIAL;
                half_next    = 1'b1;
                cal_next     = 1'b1;
                hold_next    = 1'b1;
                done_next    = 1'b0;
                cmp_next     = 1'b0;
            end else if (code_sync != trim) begin
                trim_next  = code_sync;
                lead_next  = 1'b1;
                count_next = TEST_START;
            end else begin
                count_next = count + 6'd1;
                if (count == SLOT_END) begin
                    lead_next = 1'b0;
                    if (!lead)
                        cmp_next = cmp;
                end
            end

        end else if (test_mode) begin
            // test mode entered during or after calibration
            testing_next = 1'b1;
            lead_next    = 1'b1;
            trim_next    = code_sync;
            count_next   = TEST_START;
            half_next    = 1'b0;
            cal_next     = 1'b0;
            done_next    = 1'b0;

        end else if (!done) begin
            count_next = count + 6'd1;
            if (count == SLOT_END) begin
                slot_next = slot + 3'd1;
                if (slot == FINAL_SLOT) begin
                    done_next = 1'b1;
                    cal_next  = 1'b0;
                end else if (slot != 3'd0) begin
                    cmp_next = cmp;
                    // vout above vref means the trial code is too high
                    if (cmp)
                        trim_next[LAST_BIT_SLOT - slot] = 1'b0;
                end
                if (slot == LAST_BIT_SLOT) begin
                    half_next  = 1'b0;
                    count_next = FINAL_START;
                end else if (slot != FINAL_SLOT) begin
                    trim_next[LAST_BIT_SLOT - slot - 3'd1] = 1'b1;
                end
            end
        end
    end

    // comparator window of the coming clock
    assign deciding = !hold_next &&
                      ((testing_next && !lead_next) ||
                       (!testing_next && !done_next && slot_next != 3'd0 &&
                        slot_next != FINAL_SLOT));

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            count   <= SLOT_0_START;
            slot    <= 3'd0;
            testing <= 1'b0;
            lead    <= 1'b0;
            trim    <= FIRST_TRIAL;
            half    <= 1'b1;
            cal     <= 1'b1;
            hold    <= 1'b1;
            done    <= 1'b0;
            cmp_out <= 1'b0;
            az      <= 1'b0;
            strobe  <= 1'b0;
        end else begin
            count   <= count_next;
            slot    <= slot_next;
            testing <= testing_next;
            lead    <= lead_next;
            trim    <= trim_next;
            half    <= half_next;
            cal     <= cal_next;
            hold    <= hold_next;
            done    <= done_next;
            cmp_out <= cmp_next;
            az      <= deciding && count_next >= AZ_FIRST && count_next <= AZ_LAST;
            strobe  <= deciding && count_next == SLOT_END;
        end
    end

endmodule
