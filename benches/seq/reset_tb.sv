// Sequencer outputs known at every clock edge once reset has taken effect
`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_NS      = 50.0;
    localparam int  FRAME_PERIODS = 85;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic freeze, tst;
    logic checking = 1'b0;
    int   unknowns = 0;
    int   checks = 0;

    anitrak_seq sequencer (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .freeze(freeze), .tst(tst)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // start of the checks
    // freeze and the counter have only a synchronous reset, taken at a falling edge of clk that
    // sees ready low. rst_n is low from time zero without an edge, so the synchronisers clear at the
    // first falling edge, and freeze at the second. After reset starts at that second falling edge,
    // still inside reset. The outputs are checked 1 ns after it and after every clock edge from
    // there on, and whenever they change.
    initial begin
        repeat (2) @(negedge clk);
        #1 checking = 1'b1;
        check();
    end

    always @(clk) begin
        if (checking) #1 check();
    end

    always @(freeze or tst) begin
        if (checking) check();
    end

    task automatic check();
        checks++;
        if ($isunknown(freeze)) begin
            unknowns++;
            $display("freeze is %b at %0.3f ns", freeze, $realtime);
        end
        if ($isunknown(tst)) begin
            unknowns++;
            $display("tst is %b at %0.3f ns", tst, $realtime);
        end
    endtask

    // steps, with every input change between clock edges
    initial begin
        // release with test_en low, then normal mode
        #(4 * CLOCK_NS + 13.7);
        rst_n = 1'b1;
        #(10 * CLOCK_NS);

        // test mode through two whole frames
        test_en = 1'b1;
        #((2 * FRAME_PERIODS + 10) * CLOCK_NS);

        // reset again in a long hold, test_en staying high through it and its release
        // A reset that misses the long hold leaves that case unchecked, so the bench stops with an error.
        for (int period = 0; period < FRAME_PERIODS && freeze !== 1'b1; period++) @(negedge clk);
        #(5 * CLOCK_NS + 31.1);
        if (freeze !== 1'b1) $fatal(1, "no long hold to reset in at %0.3f ns", $realtime);
        rst_n = 1'b0;
        #(3 * CLOCK_NS);
        rst_n = 1'b1;
        #((FRAME_PERIODS + 10) * CLOCK_NS);

        // back to normal mode
        test_en = 1'b0;
        #(10 * CLOCK_NS + 7.9);

        // reset with test_en low
        rst_n = 1'b0;
        #(3 * CLOCK_NS);
        rst_n = 1'b1;
        #(10 * CLOCK_NS);

        if (checks == 0) begin
            unknowns++;
            $display("no clock edge was checked");
        end
        $display("%0d checks", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
