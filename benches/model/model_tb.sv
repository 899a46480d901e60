// Drives the model with a tone and writes each held value, read 1 ns before the next track edge.
`timescale 1ns / 1ps

module model_tb;

    real  vin = 0.0;
    logic clk = 1'b1;
    logic freeze = 1'b0;
    logic tst = 1'b0;
    real  vout;
    real  vpad;

    anitrak_model dut (.vin(vin), .clk(clk), .freeze(freeze), .tst(tst), .vout(vout), .vpad(vpad));

    real   frequency_mhz = 4.84375;
    real   amplitude_v = 0.5;
    real   phase_rad = 0.0;
    real   first_fall_ns = 25.1;
    int    periods = 136;
    string path = "model_held.txt";
    int    fd;

    // clock, 50 ns with the falling edge at first_fall_ns
    initial begin
        if ($value$plusargs("frequency_mhz=%f", frequency_mhz)) ;
        if ($value$plusargs("amplitude_v=%f", amplitude_v)) ;
        if ($value$plusargs("phase_rad=%f", phase_rad)) ;
        if ($value$plusargs("first_fall_ns=%f", first_fall_ns)) ;
        if ($value$plusargs("periods=%d", periods)) ;
        if ($value$plusargs("out=%s", path)) ;
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "model_tb: cannot write %s", path);
        #(first_fall_ns);
        repeat (periods) begin
            clk = 1'b0;
            #24.0;
            $fdisplay(fd, "%.4f %.9e", $realtime, vout);
            #1.0;
            clk = 1'b1;
            #25.0;
        end
        $fclose(fd);
        $finish;
    end

    // input tone on a 10 ps step
    always #0.01 vin = amplitude_v * $sin(6.283185307179586e-3 * frequency_mhz * $realtime + phase_rad);

endmodule
