// The sequencer brings the tester's test_en and the release of rst_n into the
// clk domain through two-flop synchronisers, and the synchronised test_en
// becomes tst, which powers the test path. While tst is high it runs frames
// of 85 clock periods, in which 64 samples are taken as usual and freeze is
// then held high for 21 periods, so the 64th sample is held for 1.075 us at
// 20 MHz. Every flop runs on the falling edge of clk, so freeze changes only
// while clk is low and the track pulse after it is never a runt.

`timescale 1ns / 1ps

module anitrak_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    output logic freeze,
    output logic tst
);

    localparam int RUN_PERIODS   = 64;
    localparam int HOLD_PERIODS  = 21;
    localparam int FRAME_PERIODS = RUN_PERIODS + HOLD_PERIODS;

    logic [1:0] reset_sync;
    logic [1:0] test_sync;
    logic [6:0] count;
    logic       ready;
    logic       frame_end;

    // reset synchroniser
    // The synchroniser flops clear at once, but freeze and the counter see
    // ready only as a synchronous reset, so a reset never cuts a track pulse.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign ready = reset_sync[1];

    // test_en synchroniser
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) test_sync <= 2'b00;
        else        test_sync <= {test_sync[0], test_en};
    end

    assign tst = test_sync[1];

    // frame counter and freeze
    assign frame_end = (count == 7'(FRAME_PERIODS - 1));

    always_ff @(negedge clk) begin
        if (!ready || !tst) begin
            count  <= '0;
            freeze <= 1'b0;
        end else begin
            count  <= frame_end ? '0 : count + 7'd1;
            freeze <= (count >= 7'(RUN_PERIODS - 1)) && !frame_end;
        end
    end

endmodule
