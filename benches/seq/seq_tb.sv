// Sequencer and model in test mode, read at the pads as a slow tester reads them
`timescale 1ns / 1ps

module seq_tb;

    localparam real PI             = 3.141592653589793;
    localparam real CLOCK_NS       = 50.0;
    localparam real TONE_HZ        = 4.84375e6;
    localparam real AMPLITUDE      = 0.5;
    // The model takes the input's slope between its own 20 ps steps, so the input is updated as
    // often, midway between them and clear of the clock edges to avoid races.
    localparam real VIN_STEP_NS    = 0.02;
    localparam int  RUN_PERIODS    = 64;
    localparam int  HOLD_PERIODS   = 21;
    localparam int  FRAME_PERIODS  = RUN_PERIODS + HOLD_PERIODS;
    localparam real FRAME_NS       = FRAME_PERIODS * CLOCK_NS;
    localparam real READ_AFTER_NS  = 1000.0;
    localparam int  RECORD_FRAMES  = 128;
    localparam int  OFFSET_FRAMES  = 2;
    localparam int  NORMAL_PERIODS = 512;
    localparam int  MESSAGES       = 20;

    // The tester knows its clock, so it places the first long hold 65 falling edges after the one
    // that first sees test_en high (one more for the second synchroniser flop, then 64 samples).
    localparam real FIRST_HOLD_NS  = (1 + RUN_PERIODS) * CLOCK_NS;

    // return to normal mode
    // test_en passes two falling-edge flops to become tst, and the synchronous clear of freeze
    // sees tst low one falling edge later.
    localparam int TST_EDGES    = 2;
    localparam int FREEZE_EDGES = 3;

    // tolerances
    localparam real PAD_TOL_V = 2e-3;  // the test_pad row
    // The function row allows a held value 10 mV off its input, and a full-scale tone moves a held
    // vout by up to about 8 mV in the model (feedthrough, and the G_mfb tail running out), while
    // a hold that lets go follows the tone at up to 15 mV/ns.
    localparam real FLAT_TOL_V = 10e-3;
    // The reference is read after the hold step has settled, and every read falls mid-phase,
    // away from the clock edges.
    localparam real FLAT_FROM_NS = 37.5;
    localparam real FLAT_STEP_NS = 25.0;
    // The record adds the pad's 2 mV to the core's distortion (60 dBc, 0.5 mV a spur) and noise
    // (about 0.3 mV rms, so about 1 mV peak over 128 reads).
    localparam real FIT_TOL_V = 5e-3;
    // Gain and delay are the core's own and are judged by the function row. These bounds only tell
    // the tone from a wrong record: the track loop lags by a few ns, a sample one clock off by 50 ns.
    localparam real GAIN_TOL     = 0.05;
    localparam real DELAY_TOL_NS = 10.0;

    typedef enum {STARTUP, NORMAL, OFFSET, RECORD, CLOSING} phase_t;

    logic   clk = 1'b0;
    logic   rst_n = 1'b0;
    logic   test_en = 1'b0;
    logic   freeze, tst;
    real    vin = 0.0;
    real    vout, vpad;
    real    amplitude = 0.0;
    phase_t phase = STARTUP;
    int     failures = 0;

    anitrak_seq sequencer (
        .clk(clk), .rst_n(rst_n), .test_en(test_en), .freeze(freeze), .tst(tst)
    );

    anitrak_model dut (
        .vin(vin), .clk(clk), .freeze(freeze), .tst(tst), .vout(vout), .vpad(vpad)
    );

    // stimulus
    always #(CLOCK_NS / 2.0) clk = ~clk;

    initial begin
        #(VIN_STEP_NS / 2.0);
        forever #(VIN_STEP_NS) vin = tone($realtime) * amplitude / AMPLITUDE;
    end

    function automatic real tone(real at_ns);
        return AMPLITUDE * $sin(2.0 * PI * TONE_HZ * 1e-9 * at_ns);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic void fail(string message);
        failures++;
        if (failures <= MESSAGES) $display("FAIL at %0.3f ns: %s", $realtime, message);
        if (failures == MESSAGES) $display("further failures are counted only");
    endfunction

    // synchroniser reference
    logic [1:0] test_reference;
    logic       tst_at_edge;

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) test_reference <= 2'b00;
        else        test_reference <= {test_reference[0], test_en};
    end

    always @(negedge clk) tst_at_edge <= tst;

    // mode checks, every period
    int mode_checks = 0;
    int normal_checks = 0;

    always @(posedge clk) begin
        if (phase != STARTUP) begin
            mode_checks++;
            if (tst !== test_reference[1])
                fail($sformatf("tst is %b, test_en two falling edges ago was %b", tst, test_reference[1]));
            if (freeze !== 1'b0 && tst_at_edge !== 1'b1)
                fail($sformatf("freeze is %b although tst was low at the last falling edge", freeze));
        end
    end

    always @(clk) begin
        if (phase == NORMAL) begin
            normal_checks++;
            if (freeze !== 1'b0 || tst !== 1'b0)
                fail($sformatf("normal mode with freeze %b, tst %b", freeze, tst));
        end
    end

    always @(freeze or tst) begin
        if (phase == NORMAL && (freeze !== 1'b0 || tst !== 1'b0))
            fail($sformatf("freeze %b, tst %b in normal mode", freeze, tst));
    end

    always @(freeze) begin
        if (phase != STARTUP && clk !== 1'b0) fail("freeze changed while clk was high");
    end

    // frame pattern
    // Read at the falling edge, before the sequencer's flops update, so freeze is the value that
    // held or released the sample just ending.
    int   run_count = 0;
    int   hold_count = 0;
    int   frames_checked = 0;
    logic in_hold = 1'b0;

    always @(negedge clk) begin
        if (tst !== 1'b1) begin
            run_count = 0;
            hold_count = 0;
            in_hold = 1'b0;
        end else if (freeze === 1'b0) begin
            if (in_hold) begin
                if (hold_count < HOLD_PERIODS)
                    fail($sformatf("freeze high for %0d periods, %0d expected", hold_count, HOLD_PERIODS));
                frames_checked++;
                run_count = 0;
            end
            in_hold = 1'b0;
            run_count++;
            if (run_count == RUN_PERIODS + 1)
                fail($sformatf("no hold after %0d samples", RUN_PERIODS));
        end else begin
            if (!in_hold) begin
                if (run_count < RUN_PERIODS)
                    fail($sformatf("hold after %0d samples, %0d expected", run_count, RUN_PERIODS));
                hold_count = 0;
            end
            in_hold = 1'b1;
            hold_count++;
            if (hold_count == HOLD_PERIODS + 1)
                fail($sformatf("freeze high for more than %0d periods", HOLD_PERIODS));
        end
    end

    // long holds: vout flat, and held for 1 us or more
    logic    track;
    realtime track_from = 0.0;
    int      holds_checked = 0;
    real     shortest_hold_ns = 1e9;
    real     flat_worst_v = 0.0;

    assign track = clk && !freeze;

    always @(posedge track) track_from = $realtime;

    always @(posedge freeze) begin : flatness
        realtime start;
        phase_t  started_in;
        real     held, worst;

        start = $realtime;
        started_in = phase;
        #(FLAT_FROM_NS);
        held = vout;
        worst = 0.0;
        while (track !== 1'b1) begin
            if (magnitude(vout - held) > worst) worst = magnitude(vout - held);
            #(FLAT_STEP_NS);
        end

        // a hold cut short by leaving test mode is not a long hold
        if ((started_in == OFFSET || started_in == RECORD) && tst === 1'b1) begin
            holds_checked++;
            if (worst > flat_worst_v) flat_worst_v = worst;
            if (track_from - start < shortest_hold_ns) shortest_hold_ns = track_from - start;
            if (worst > FLAT_TOL_V)
                fail($sformatf("held vout moved by %0.3f mV", 1e3 * worst));
            if (track_from - start < READ_AFTER_NS)
                fail($sformatf("sample held for %0.1f ns only", track_from - start));
        end
    end

    // pad at each long hold, 1 us in
    real     offset_sum = 0.0;
    int      offset_reads = 0;
    real     offset = 0.0;
    int      pad_checks = 0;
    real     pad_worst_v = 0.0;
    realtime hold_starts [RECORD_FRAMES];
    int      record_holds = 0;

    always @(posedge freeze) begin : pad_read
        phase_t started_in;
        real    error;

        started_in = phase;
        if (started_in == RECORD && record_holds < RECORD_FRAMES) begin
            hold_starts[record_holds] = $realtime;
            record_holds++;
        end
        #(READ_AFTER_NS);
        if (tst === 1'b1 && freeze === 1'b1) begin
            error = vpad - vout;
            if (started_in == OFFSET) begin
                offset_sum += error;
                offset_reads++;
            end else if (started_in == RECORD) begin
                pad_checks++;
                if (magnitude(error - offset) > pad_worst_v) pad_worst_v = magnitude(error - offset);
                if (magnitude(error - offset) > PAD_TOL_V)
                    fail($sformatf("pad %0.3f mV off the held vout", 1e3 * (error - offset)));
            end
        end
    end

    // tester
    real record_pad [RECORD_FRAMES];
    real record_at [RECORD_FRAMES];
    int  record_reads = 0;
    int  returns = 0;

    // returns at the falling edge that first sees test_en high
    task automatic enter_test_mode();
        test_en = 1'b1;
        @(negedge clk);
    endtask

    task automatic read_record();
        realtime first_sample;

        first_sample = $realtime + FIRST_HOLD_NS;
        #(FIRST_HOLD_NS + READ_AFTER_NS);
        for (int frame = 0; frame < RECORD_FRAMES; frame++) begin
            record_at[frame] = first_sample + frame * FRAME_NS;
            record_pad[frame] = vpad - offset;
            record_reads++;
            if (frame < RECORD_FRAMES - 1) #(FRAME_NS);
        end
    endtask

    task automatic leave_test_mode(input logic in_hold_expected);
        realtime start;
        int      tst_edges, freeze_edges;

        if (freeze !== in_hold_expected)
            fail($sformatf("test_en falls with freeze %b, %b intended", freeze, in_hold_expected));
        start = $realtime;
        test_en = 1'b0;
        tst_edges = 0;
        freeze_edges = 0;
        for (int edge_count = 1; edge_count <= 8; edge_count++) begin
            @(negedge clk);
            #1;
            if (tst !== 1'b0) tst_edges = edge_count + 1;
            if (freeze !== 1'b0) freeze_edges = edge_count + 1;
        end
        returns++;
        $display("test_en fell at %0.3f ns: tst low from falling edge %0d, freeze from %0d",
                 start, tst_edges, freeze_edges);
        if (tst_edges > TST_EDGES)
            fail($sformatf("tst low only from falling edge %0d after test_en fell", tst_edges));
        if (freeze_edges > FREEZE_EDGES)
            fail($sformatf("freeze low only from falling edge %0d after test_en fell", freeze_edges));
    endtask

    // record against the tone
    // A three-term sine fit at the tone's known frequency, then the distinct phases of the
    // sampling edges that the sequencer actually held.
    function automatic real determinant(real a00, real a01, real a02,
                                        real a10, real a11, real a12,
                                        real a20, real a21, real a22);
        return a00 * (a11 * a22 - a12 * a21) - a01 * (a10 * a22 - a12 * a20)
             + a02 * (a10 * a21 - a11 * a20);
    endfunction

    task automatic check_record();
        real ss, sc, s1, cc, c1, count, ys, yc, y1;
        real angle, whole, sine, cosine, dc, residual, worst, gain, delay_ns;
        int  distinct, index;
        bit  seen [RECORD_FRAMES];

        if (record_reads != RECORD_FRAMES) begin
            fail($sformatf("tester read %0d frames, %0d needed", record_reads, RECORD_FRAMES));
            return;
        end

        ss = 0.0; sc = 0.0; s1 = 0.0; cc = 0.0; c1 = 0.0; count = 0.0;
        ys = 0.0; yc = 0.0; y1 = 0.0;
        for (int frame = 0; frame < RECORD_FRAMES; frame++) begin
            angle = 2.0 * PI * TONE_HZ * 1e-9 * record_at[frame];
            ss += $sin(angle) * $sin(angle);
            sc += $sin(angle) * $cos(angle);
            s1 += $sin(angle);
            cc += $cos(angle) * $cos(angle);
            c1 += $cos(angle);
            count += 1.0;
            ys += record_pad[frame] * $sin(angle);
            yc += record_pad[frame] * $cos(angle);
            y1 += record_pad[frame];
        end
        whole = determinant(ss, sc, s1, sc, cc, c1, s1, c1, count);
        if (magnitude(whole) < 1e-6 * count * count * count) begin
            fail("the record's sampling phases cannot carry a sine fit");
            return;
        end
        sine   = determinant(ys, sc, s1, yc, cc, c1, y1, c1, count) / whole;
        cosine = determinant(ss, ys, s1, sc, yc, c1, s1, y1, count) / whole;
        dc     = determinant(ss, sc, ys, sc, cc, yc, s1, c1, y1) / whole;

        worst = 0.0;
        for (int frame = 0; frame < RECORD_FRAMES; frame++) begin
            angle = 2.0 * PI * TONE_HZ * 1e-9 * record_at[frame];
            residual = record_pad[frame] - (sine * $sin(angle) + cosine * $cos(angle) + dc);
            if (magnitude(residual) > worst) worst = magnitude(residual);
        end
        gain = $sqrt(sine * sine + cosine * cosine) / AMPLITUDE;
        delay_ns = $atan2(-cosine, sine) / (2.0 * PI * TONE_HZ) * 1e9;
        $display("record: gain %0.5f, delay %0.3f ns, dc %0.3f mV, worst residual %0.3f mV",
                 gain, delay_ns, 1e3 * dc, 1e3 * worst);
        if (worst > FIT_TOL_V)
            fail($sformatf("record %0.3f mV off the fitted tone", 1e3 * worst));
        if (magnitude(gain - 1.0) > GAIN_TOL)
            fail($sformatf("record gain %0.4f", gain));
        if (magnitude(delay_ns) > DELAY_TOL_NS)
            fail($sformatf("record %0.2f ns late on the tone", delay_ns));

        if (record_holds != RECORD_FRAMES) begin
            fail($sformatf("%0d long holds in the record, %0d needed", record_holds, RECORD_FRAMES));
            return;
        end
        foreach (seen[frame]) seen[frame] = 1'b0;
        distinct = 0;
        for (int frame = 0; frame < RECORD_FRAMES; frame++) begin
            // hold starts are falling edges, so each step is a whole number of 128ths of the tone
            index = int'(TONE_HZ * 1e-9 * (hold_starts[frame] - hold_starts[0]) * RECORD_FRAMES)
                    % RECORD_FRAMES;
            if (!seen[index]) distinct++;
            seen[index] = 1'b1;
        end
        $display("record: %0d distinct phases of the tone in %0d frames", distinct, RECORD_FRAMES);
        if (distinct != RECORD_FRAMES)
            fail($sformatf("%0d distinct phases in the record, %0d needed", distinct, RECORD_FRAMES));
    endtask

    // sequence
    initial begin : steps
        // reset, released between clock edges
        #(3 * CLOCK_NS + 17.3);
        rst_n = 1'b1;
        #(4 * CLOCK_NS);

        // normal mode with the tone
        amplitude = AMPLITUDE;
        phase = NORMAL;
        repeat (NORMAL_PERIODS) @(negedge clk);

        // zero input: the test path's offset, then test_en falls in a long hold
        amplitude = 0.0;
        phase = OFFSET;
        repeat (8) @(negedge clk);
        #(CLOCK_NS - 1.7);
        enter_test_mode();
        #(FIRST_HOLD_NS + OFFSET_FRAMES * FRAME_NS + 500.3);
        leave_test_mode(1'b1);
        if (offset_reads != OFFSET_FRAMES)
            fail($sformatf("%0d offset reads, %0d needed", offset_reads, OFFSET_FRAMES));
        if (offset_reads > 0) offset = offset_sum / offset_reads;
        $display("test path offset %0.3f mV", 1e3 * offset);

        // the tone: 128 frames read as the tester reads them, then test_en falls in a run
        amplitude = AMPLITUDE;
        repeat (8) @(negedge clk);
        @(posedge clk);
        #13.1;
        phase = RECORD;
        enter_test_mode();
        read_record();
        #(FRAME_NS - READ_AFTER_NS - 40 * CLOCK_NS + 7.3);
        phase = CLOSING;
        leave_test_mode(1'b0);

        // normal mode again
        phase = NORMAL;
        repeat (100) @(negedge clk);
        phase = CLOSING;

        // checks that must have run
        if (normal_checks < 2 * NORMAL_PERIODS)
            fail($sformatf("normal mode checked at %0d clock edges only", normal_checks));
        if (mode_checks == 0) fail("no mode checks ran");
        if (frames_checked < OFFSET_FRAMES + RECORD_FRAMES)
            fail($sformatf("%0d frames checked, %0d needed", frames_checked, OFFSET_FRAMES + RECORD_FRAMES));
        if (holds_checked < OFFSET_FRAMES + RECORD_FRAMES)
            fail($sformatf("%0d long holds checked, %0d needed", holds_checked, OFFSET_FRAMES + RECORD_FRAMES));
        if (pad_checks != RECORD_FRAMES)
            fail($sformatf("%0d pad reads checked, %0d needed", pad_checks, RECORD_FRAMES));
        if (returns != 2) fail("a return to normal mode was not checked");
        check_record();

        $display("holds: %0d checked, shortest %0.1f ns, vout moved %0.3f mV at most",
                 holds_checked, shortest_hold_ns, 1e3 * flat_worst_v);
        $display("pad: %0d reads, %0.3f mV off the held vout at most", pad_checks, 1e3 * pad_worst_v);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(1.5e6);
        fail("the sequence did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
