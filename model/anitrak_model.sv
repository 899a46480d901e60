// Real-number model of the anitrak track-and-hold, differential voltages in volts and times in ns.
// In track the output follows the input through a first-order loop, which slows at large levels and
// whose rate is capped at the slew rate of the feedforward pair. A sample is taken one aperture delay
// after the clock falls, with its pedestal, noise and the residue that the loop leaves of its step
// from the previous held value; in hold the output droops, takes feedthrough, and takes the error
// that appears once the input outruns the G_mfb tail current. The pad follows the output through the
// test buffer.
// The parameters are read from a file of "name = value" lines named by +anitrak_params=FILE, which
// the model bench writes from block simulations; without one, the defaults below stand.
`timescale 1ns / 1ps

module anitrak_model (
    input  real  vin,
    input  logic clk,
    input  logic freeze,
    input  logic tst,
    output real  vout,
    output real  vpad
);

    localparam real STEP_NS = 0.02;

    // Defaults: the model bench at tt (core extracted, 1.8 V, 27 C) in the CI run of commit 2a3f226,
    // copied from its model_params.txt

    // track loop
    real gain          = 0.9995;
    real offset_v      = -1.139e-12;
    real a2_per_v      = 8.984e-13;
    real a3_per_v2     = 0.0003727;
    real tau_ns        = 2.143;
    real tau_per_v2    = 0.1432;
    real slew_v_per_ns = 0.2590;

    // sampling
    real aperture_ns    = 0.965;
    real pedestal_v     = -6.2e-07;
    real pedestal_gain  = -0.001832;
    real noise_v        = 0.0002522;
    real residue_gain   = 1.627e-05;
    real residue_per_v2 = 1.625e-05;

    // hold
    real droop_v_per_ns  = -1.298e-13;
    real feedthrough     = -0.000506;
    real feedthrough_ns  = -0.002497;
    real clip_knee_v     = 1.0;
    real clip_width_v    = 0.02;
    real clip_gain       = 0.0;
    real clip_gain_ns    = 0.0;

    // test buffer into the pad
    real pad_gain          = 0.9999;
    real pad_offset_v      = 1.033e-06;
    real pad_tau_ns        = 3.162;
    real pad_slew_v_per_ns = 0.07065;

    int  seed = 1;

    // parameter file
    initial begin
        string path;
        logic [8*24-1:0] name;
        real   value;
        int    fd;
        int    count;

        if ($value$plusargs("anitrak_seed=%d", seed)) ;
        if ($value$plusargs("anitrak_params=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) $fatal(1, "anitrak_model: cannot open %s", path);
            while (!$feof(fd)) begin
                count = $fscanf(fd, "%s = %f\n", name, value);
                if (count == 2) set_parameter(name, value);
                else if (count > 0 || !$feof(fd))
                    $fatal(1, "anitrak_model: unreadable line in %s", path);
            end
            $fclose(fd);
        end
    end

    task automatic set_parameter(input logic [8*24-1:0] name, input real value);
        case (name)
            "gain":              gain = value;
            "offset_v":          offset_v = value;
            "a2_per_v":          a2_per_v = value;
            "a3_per_v2":         a3_per_v2 = value;
            "tau_ns":            tau_ns = value;
            "tau_per_v2":        tau_per_v2 = value;
            "slew_v_per_ns":     slew_v_per_ns = value;
            "aperture_ns":       aperture_ns = value;
            "pedestal_v":        pedestal_v = value;
            "pedestal_gain":     pedestal_gain = value;
            "noise_v":           noise_v = value;
            "residue_gain":      residue_gain = value;
            "residue_per_v2":    residue_per_v2 = value;
            "droop_v_per_ns":    droop_v_per_ns = value;
            "feedthrough":       feedthrough = value;
            "feedthrough_ns":    feedthrough_ns = value;
            "clip_knee_v":       clip_knee_v = value;
            "clip_width_v":      clip_width_v = value;
            "clip_gain":         clip_gain = value;
            "clip_gain_ns":      clip_gain_ns = value;
            "pad_gain":          pad_gain = value;
            "pad_offset_v":      pad_offset_v = value;
            "pad_tau_ns":        pad_tau_ns = value;
            "pad_slew_v_per_ns": pad_slew_v_per_ns = value;
            default: $fatal(1, "anitrak_model: unknown parameter %0s", name);
        endcase
    endtask

    // Gaussian numbers from a 32-bit xorshift and Box-Muller, so that Icarus and Verilator draw the
    // same sequence for one seed.
    bit [31:0] state = 32'h2545f491;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return (real'(state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gaussian();
        real u1 = uniform();
        real u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    initial begin
        #0;
        state = 32'h2545f491 ^ 32'(seed * 32'h9e3779b9);
        if (state == 0) state = 32'h2545f491;
    end

    // The loop's step response overshoots and then has a slow tail, so a sample taken after a large
    // step still holds part of it. The residue here and the loop's slowing with level (tau_per_v2) are
    // fitted from steps and ramps in the model bench's step deck, never from the tone that the model
    // is compared on.
    function automatic real settling_residue(input real step);
        return residue_gain * step + residue_per_v2 * step * step * step;
    endfunction

    // static transfer and the hold-mode error
    function automatic real track_target(input real x);
        return offset_v + gain * (x + a2_per_v * x * x + a3_per_v2 * x * x * x);
    endfunction

    function automatic real softplus(input real x);
        return (x > 30.0) ? x : $ln(1.0 + $exp(x));
    endfunction

    // G_mfb carries (vin - vout)/R in hold until its tail runs out. Beyond that S moves, and the
    // output follows it through R_fb, opposite to the input, with a part that follows its rate.
    function automatic real hold_error(input real difference, input real slope_v_per_ns);
        real magnitude = (difference < 0.0) ? -difference : difference;
        real sign = (difference < 0.0) ? -1.0 : 1.0;
        real x = (magnitude - clip_knee_v) / clip_width_v;
        real beyond = clip_width_v * softplus(x);
        real onset = 1.0 / (1.0 + $exp((x < -50.0) ? 50.0 : (x > 50.0) ? -50.0 : -x));
        return feedthrough * difference + feedthrough_ns * slope_v_per_ns
               - sign * clip_gain * beyond - clip_gain_ns * onset * slope_v_per_ns;
    endfunction

    // switch phase, one aperture delay behind the clock at the pins
    // The edge process posts the phase that the pins ask for with its time, and the stepping process
    // acts only on what was posted, so the two never race at a shared time step. Both simulators
    // must see an edge-triggered process here: Verilator runs a level-sensitive one whose result
    // depends on no net only once.
    logic track_command = 1'b1;
    logic track_switch = 1'b1;
    real  edge_time = 0.0;

    always @(posedge clk or negedge clk or posedge freeze or negedge freeze) begin
        track_command = clk && !freeze;
        edge_time = $realtime;
    end

    // state
    real out_v      = 0.0;
    real held_v     = 0.0;
    real hold_start = 0.0;
    real pad_v      = 0.0;
    real vin_last   = 0.0;

    always #(STEP_NS) begin
        real rate;
        real slope;
        real target;

        slope = (vin - vin_last) / STEP_NS;
        vin_last = vin;

        if (track_switch != track_command && $realtime >= edge_time + aperture_ns) begin
            track_switch = track_command;
            if (!track_switch) begin
                held_v = out_v + pedestal_v + pedestal_gain * out_v + settling_residue(out_v - held_v)
                         + noise_v * gaussian();
                hold_start = $realtime;
            end
        end

        if (track_switch) begin
            rate = (track_target(vin) - out_v) / (tau_ns + tau_per_v2 * out_v * out_v);
            if (rate > slew_v_per_ns) rate = slew_v_per_ns;
            if (rate < -slew_v_per_ns) rate = -slew_v_per_ns;
            out_v = out_v + rate * STEP_NS;
        end else begin
            out_v = held_v + droop_v_per_ns * ($realtime - hold_start)
                    + hold_error(vin - held_v, slope);
        end

        if (tst) begin
            target = pad_offset_v + pad_gain * out_v;
            rate = (target - pad_v) / pad_tau_ns;
            if (rate > pad_slew_v_per_ns) rate = pad_slew_v_per_ns;
            if (rate < -pad_slew_v_per_ns) rate = -pad_slew_v_per_ns;
            pad_v = pad_v + rate * STEP_NS;
        end else begin
            pad_v = 0.0;
        end

        vout = out_v;
        vpad = pad_v;
    end

endmodule
