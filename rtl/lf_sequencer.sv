// Loop-filter phase sequencer
`timescale 1ns/1ps

module lf_sequencer (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic sleep,
    input  logic rezero,
    output logic hold_n,
    output logic sr_on,
    output logic pump_en,
    output logic ready
);

    // Gray-coded phases
    localparam logic [1:0] TRACK    = 2'b00;
    localparam logic [1:0] PUMP_OFF = 2'b01;
    localparam logic [1:0] HOLD     = 2'b11;
    localparam logic [1:0] WAKE     = 2'b10;

    logic [1:0] phase;
    logic [1:0] phase_next;
    logic [1:0] hold_count;
    logic [1:0] hold_count_next;
    logic [3:0] track_count;
    logic       sleep_meta;
    logic       sleep_sync;
    logic       rezero_meta;
    logic       rezero_sync;
    logic       kill;
    wire        kill_set_n = rst_n & ~sleep;

    // Synchronise sleep and rezero
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            sleep_meta  <= 1'b0;
            sleep_sync  <= 1'b0;
            rezero_meta <= 1'b0;
            rezero_sync <= 1'b0;
        end else begin
            sleep_meta  <= sleep;
            sleep_sync  <= sleep_meta;
            rezero_meta <= rezero;
            rezero_sync <= rezero_meta;
        end
    end

    // Count TRACK cycles
    // The count saturates at 15, so a rezero that rises after a long TRACK
    // starts a pass as soon as it has passed the synchroniser.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            track_count <= 4'd0;
        else if (phase != TRACK)
            track_count <= 4'd0;
        else if (track_count != 4'd15)
            track_count <= track_count + 4'd1;
    end

    // Count HOLD cycles
    // The Gray counter steps 00, 01, 11 and saturates, so 11 means two
    // cycles of HOLD have passed including the current edge. Reset loads 10,
    // one step earlier, because the cycle in which reset is released can be
    // short.
    always_comb begin
        if (phase != HOLD)
            hold_count_next = 2'b00;
        else
            case (hold_count)
                2'b10:   hold_count_next = 2'b00;
                2'b00:   hold_count_next = 2'b01;
                default: hold_count_next = 2'b11;
            endcase
    end

    // Choose next phase
    always_comb begin
        case (phase)
            TRACK:    phase_next = (sleep_sync || (rezero_sync && track_count == 4'd15)) ? PUMP_OFF : TRACK;
            PUMP_OFF: phase_next = HOLD;
            HOLD:     phase_next = (!sleep_sync && hold_count_next == 2'b11) ? WAKE : HOLD;
            WAKE:     phase_next = TRACK;
        endcase
    end

    // Register phase and outputs
    // Every output flop takes its decode of the next phase, which keeps the
    // outputs free of decode glitches and in step with the phase register.
    // Hold is active low, so that all outputs low is the reset state, HOLD.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= HOLD;
            hold_count <= 2'b10;
            hold_n     <= 1'b0;
        end else begin
            phase      <= phase_next;
            hold_count <= (phase_next == HOLD) ? hold_count_next : 2'b00;
            hold_n     <= (phase_next != HOLD);
        end
    end

    // Release S_r half a cycle into WAKE
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            sr_on <= 1'b0;
        else
            sr_on <= (phase != HOLD);
    end

    // Cut the pump and ready with raw sleep
    // Sleep clears both registers and sets kill at once, because a stopped
    // reference would leave the phase register in TRACK. kill clears on the
    // first rising edge with sleep low, and pump_en and ready can rise on the
    // next, so both return only in step with clk_ref. ready rises only into
    // TRACK, together with pump_en, so that the phase detector leaves reset
    // exactly when the pump is enabled. Outside TRACK ready keeps its level,
    // which carries it high through a re-zero pass. Raw sleep has always
    // cleared it before a sleep pass leaves TRACK, so it is low there. Each
    // output is a register of its own, because an AND of two registers that
    // switch at one edge can glitch.
    always_ff @(posedge clk_ref or negedge kill_set_n) begin
        if (!kill_set_n) begin
            kill    <= 1'b1;
            pump_en <= 1'b0;
            ready   <= 1'b0;
        end else begin
            kill    <= 1'b0;
            pump_en <= (phase_next == TRACK) && !kill;
            ready   <= (phase_next == TRACK || ready) && !kill;
        end
    end

endmodule
