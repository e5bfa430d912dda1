`timescale 1ns/1ps

// vigil_cal: the calibration controller of VIGIL-COMP.
// After reset it finds the trim code that cancels the comparator's offset: it
// first takes the sign from a majority of 16 decisions with the code at zero,
// then tries the magnitude bits from bit 6 down to bit 0, keeping a bit unless
// the majority of the next 16 decisions has flipped. Every step first throws
// away 3 decisions so that the comparator settles on the new code; at the end
// done rises, cal falls and the code holds until the next reset.
//
// Timing: dec is the comparator decision held by a flop clocked on the falling
// edge of clk, and is sampled here on the rising edge. Counting rising edges of
// clk after rst_n rises: edges 1 and 2 release the reset synchroniser, edges
// 3 to 154 are the 8 steps of 19 edges (3 discarded, 16 votes), and edge 155
// sets done: 155 cycles from reset release to done.
module vigil_cal (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous assert, synchronised release
    input  logic       dec,        // comparator decision, stable around the rising edge
    output logic       cal,        // 1 while calibrating
    output logic       trim_sign,  // 1 raises the trip point
    output logic [6:0] trim_mag,   // trim magnitude
    output logic       done        // 1 once the code is final
);

    localparam int unsigned DISCARD = 3;   // decisions thrown away after each code change
    localparam int unsigned VOTES   = 16;  // decisions counted in each step
    localparam int unsigned HALF    = VOTES / 2;
    localparam int unsigned LAST    = DISCARD + VOTES - 1;  // cycle index of the last vote
    localparam logic [3:0]  SIGN    = 4'd0;  // step 0: the sign, code at zero
    localparam logic [3:0]  BIT0    = 4'd7;  // steps 1 to 7: bits 6 down to 0
    localparam logic [3:0]  FINISH  = 4'd8;  // every step taken

    // Reset synchroniser: asserts with rst_n, releases two rising edges later.
    logic [1:0] sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign rst_sync_n = sync[1];

    logic [3:0] step;   // SIGN, then one step per magnitude bit, then FINISH
    logic [4:0] cycle;  // 0 .. LAST within a step
    logic [4:0] ones;   // votes of 1 counted so far in this step

    logic [4:0] ones_next;
    logic       last;
    logic       flipped;
    logic [6:0] bit_tried;  // the bit this step tests (none in SIGN)
    logic [6:0] bit_next;   // the bit the next step tests (none after bit 0)

    always_comb begin
        ones_next = ones + {4'd0, (cycle >= 5'(DISCARD)) & dec};
        last      = (cycle == 5'(LAST));
        // With trim_sign = 1 the trip point lies below zero while most votes
        // are 1; a tie counts as flipped in either direction.
        flipped   = trim_sign ? (ones_next <= 5'(HALF)) : (ones_next >= 5'(HALF));
        bit_tried = (step >= 4'd1 && step <= BIT0) ? (7'b100_0000 >> (step - 4'd1)) : 7'd0;
        bit_next  = (step < BIT0) ? (7'b100_0000 >> step) : 7'd0;
    end

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            step      <= SIGN;
            cycle     <= 5'd0;
            ones      <= 5'd0;
            trim_sign <= 1'b0;
            trim_mag  <= 7'd0;
        end else if (step != FINISH) begin
            if (last) begin
                cycle <= 5'd0;
                ones  <= 5'd0;
                step  <= step + 4'd1;
                if (step == SIGN) trim_sign <= (ones_next > 5'(HALF));
                trim_mag <= (trim_mag & ~(flipped ? bit_tried : 7'd0)) | bit_next;
            end else begin
                cycle <= cycle + 5'd1;
                ones  <= ones_next;
            end
        end
    end

    // Registered status: one cycle after the last step is decided.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            cal  <= 1'b1;
            done <= 1'b0;
        end else begin
            cal  <= (step != FINISH);
            done <= (step == FINISH);
        end
    end

endmodule
