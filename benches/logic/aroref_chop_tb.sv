`timescale 1ns / 1ps

module aroref_chop_tb;

    // the oscillator's duty is far from half on purpose
    localparam int Period = 250;
    localparam int High = 90;
    localparam int Cycles = 8000;
    localparam int PowerCycles = 24;

    logic clock = 1'b0;
    logic chop = 1'b0;
    logic reset_n = 1'b0;
    logic vddl = 1'b0;
    wire  chop_clock;
    wire  chop_enable;

    // pins of the unpowered logic read as unknown, so the step of the reset pin
    // from x to 0 at power-up stands for the level-sensitive clear of the flops
    wire clock_pin = vddl ? clock : 1'bx;
    wire chop_pin = vddl ? chop : 1'bx;
    wire reset_pin = vddl ? reset_n : 1'bx;

    aroref_chop dut (
        .clock(clock_pin),
        .chop(chop_pin),
        .reset_n(reset_pin),
        .chop_clock(chop_clock),
        .chop_enable(chop_enable)
    );

    integer seed = 20261;
    int failures = 0;
    int reset_unknowns = 0;
    int chop_changes = 0;
    int resets = 0;
    int chop_periods = 0;
    int power_ups = 0;

    // reference model, counted in clock edges
    int edges_out_of_reset = 0;
    int edges_chopping = 0;
    bit phase = 1'b0;

    function automatic bit model_running();
        return reset_n && chop && edges_out_of_reset >= 2;
    endfunction

    function automatic bit model_enable();
        return model_running() && edges_chopping >= 2;
    endfunction

    task automatic model_clear();
        if (!reset_n)
            edges_out_of_reset = 0;
        if (!model_running()) begin
            edges_chopping = 0;
            phase = 1'b0;
        end
    endtask

    task automatic model_edge();
        bit running = model_running();
        bit enabled = model_enable();
        phase = running && enabled && !phase;
        edges_chopping = running ? edges_chopping + 1 : 0;
        edges_out_of_reset = reset_n ? edges_out_of_reset + 1 : 0;
    endtask

    task automatic check();
        if (^{chop_clock, chop_enable} === 1'bx) begin
            reset_unknowns++;
            if (reset_unknowns <= 10)
                $display("%t: unknown output, chop_clock %b chop_enable %b",
                         $time, chop_clock, chop_enable);
        end else if (chop_clock !== phase || chop_enable !== model_enable()) begin
            failures++;
            if (failures <= 10)
                $display("%t: chop_clock %b chop_enable %b, model %b %b",
                         $time, chop_clock, chop_enable, phase, model_enable());
        end
    endtask

    function automatic int pick(int low, int high);
        return low + {$random(seed)} % (high - low + 1);
    endfunction

    // one clock period in steps of 1 ns, with the outputs checked in every step;
    // a change of an input lands at a random step at least 2 ns from a clock edge
    int chop_hold = 1;
    int reset_hold = 0;

    task automatic period(bit clocked);
        int chop_at = -1;
        int reset_at = -1;
        if (--chop_hold == 0) begin
            chop_at = pick(2, Period - 3);
            chop_hold = pick(1, 40);
        end
        if (reset_hold > 0) begin
            if (--reset_hold == 0)
                reset_at = pick(2, Period - 3);
        end else if (pick(1, 300) == 1) begin
            reset_at = pick(2, Period - 3);
            reset_hold = pick(1, 12);
        end
        for (int step = 0; step < Period; step++) begin
            if (clocked && step == 0) begin
                clock = 1'b1;
                model_edge();
            end
            if (clocked && step == High)
                clock = 1'b0;
            if (step == chop_at) begin
                chop = !chop;
                chop_changes++;
            end
            if (step == reset_at) begin
                reset_n = !reset_n;
                if (!reset_n)
                    resets++;
            end
            model_clear();
            #0.5 check();
            #0.5;
        end
    endtask

    // VDDL off with the reset held and every flop unknown, then VDDL back on,
    // a few periods more in reset, and the release at a random step
    task automatic power_cycle();
        reset_n = 1'b0;
        model_clear();
        #1 vddl = 1'b0;
        force dut.reset_sync = 2'bxx;
        force dut.chop_sync = 2'bxx;
        force dut.divider = 1'bx;
        chop = pick(0, 1);
        #(Period * pick(1, 4));
        release dut.reset_sync;
        release dut.chop_sync;
        release dut.divider;
        vddl = 1'b1;
        power_ups++;
        #0.5 check();
        #(Period - 1.5);
        reset_hold = pick(1, 6);
        chop_hold = pick(1, 40);
    endtask

    // chop clock half periods while the enable stays high; an edge that comes
    // with the enable falling is a clear, not a half period
    realtime rise_time = 0;
    realtime fall_time = 0;
    bit rose = 1'b0;
    bit fell = 1'b0;
    int duty_errors = 0;

    realtime rise_now;
    realtime fall_now;

    always @(posedge chop_clock) begin
        rise_now = $realtime;
        #0.1;
        if (chop_enable === 1'b1) begin
            if (fell) begin
                chop_periods++;
                if (rise_now - fall_time != Period)
                    duty_errors++;
            end
            rise_time = rise_now;
            rose = 1'b1;
        end
    end

    always @(negedge chop_clock) begin
        fall_now = $realtime;
        #0.1;
        if (chop_enable === 1'b1) begin
            if (rose && fall_now - rise_time != Period)
                duty_errors++;
            fall_time = fall_now;
            fell = 1'b1;
        end
    end

    always @(negedge chop_enable) begin
        rose = 1'b0;
        fell = 1'b0;
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up with the reset held, outputs known before any clock
        #1 vddl = 1'b1;
        #0.5 check();
        #0.5;
        chop = 1'b1;
        #0.5 check();
        #0.5;
        reset_hold = 3;

        // in the second half the oscillator runs only with CHOP high, as in the macro
        for (int count = 0; count < Cycles; count++) begin
            if (count % (Cycles / PowerCycles) == Cycles / PowerCycles / 2)
                power_cycle();
            period(count < Cycles / 2 || chop);
        end

        if (duty_errors > 0)
            $display("%0d chop clock half periods differ from one clock period", duty_errors);
        $display("coverage: %0d chop clock periods, %0d CHOP changes, %0d resets, %0d power-ups",
                 chop_periods, chop_changes, resets, power_ups);

        // a run too short to have chopped, changed mode, reset or powered up checks nothing
        if (chop_periods < 1000 || chop_changes < 100 || resets < 10 || power_ups < PowerCycles) begin
            $display("coverage below its floor");
            failures++;
        end
        failures += duty_errors;

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
