* 20 MHz clock, high is track, starting in track, first sampling edge at 25 ns
vclk clkx 0 pulse({vdd} 0 25n 200p 200p 24.8n 50n)
rclk clkx clk 50
