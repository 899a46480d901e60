// Prints the time at which the model's switch follows each clock edge
`timescale 1ns / 1ps

module model_edges_tb;

    real  vin = 0.0;
    logic clk = 1'b1;
    logic freeze = 1'b0;
    logic tst = 1'b0;
    real  vout, vpad;

    anitrak_model dut (.vin(vin), .clk(clk), .freeze(freeze), .tst(tst), .vout(vout), .vpad(vpad));

    always @(dut.track_switch) $display("switch %0d at %0.3f", dut.track_switch, $realtime);

    initial begin
        #150 clk = 1'b0;
        #25 clk = 1'b1;
        #25 clk = 1'b0;
        #3 freeze = 1'b1;
        #22 clk = 1'b1;
        #50 $finish;
    end

endmodule
