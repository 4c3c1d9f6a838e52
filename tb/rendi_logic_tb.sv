// ---------------------------------------------------------------------------
// rendi_logic_tb.sv  control logic around the channel model
// ---------------------------------------------------------------------------

`timescale 1us / 1ns

module rendi_logic_tb;

    localparam int  WAIT_CLOCKS    = 2048;
    localparam int  RESET_CLOCKS   = 2;
    localparam int  RECOVER_CLOCKS = 20;
    localparam int  FRAME_CLOCKS   = 1;
    localparam int  TRIM_CLOCKS    = 50;
    localparam int  RAW_CLOCKS     = 5;
    localparam int  SAMPLE_CLOCKS  = 1;
    localparam int  SEARCH_FRAMES  = 7;
    localparam real PERIOD         = 1.0;
    localparam real US             = 1.0e-6;
    localparam real TOLERANCE      = 1.0e-6;      // V
    localparam real TIME_OUT       = 100000.0;    // us

    // Stimuli change 0.2 us after a rising edge, away from the rule checks
    // at the falling edge
    localparam real SKEW = 0.2;

    real photos [0:3] = '{0.0, 5.0e-9, 12.0e-9, 20.0e-9};

    logic       clk     = 1'b0;
    logic       rst_n   = 1'bx;
    logic       cal     = 1'bx;
    logic       raw     = 1'bx;
    logic       load    = 1'bx;
    logic [5:0] code_in = 6'bx;
    real        i_photo = 0.0;

    logic       reset, reset_sample, integrate, sample, suben, cmpclk, busy, cmpout;
    logic [5:0] trim;
    real        out, out_reset;

    rendi_ctrl #(
        .WAIT_CLOCKS   (WAIT_CLOCKS),
        .RESET_CLOCKS  (RESET_CLOCKS),
        .RECOVER_CLOCKS(RECOVER_CLOCKS),
        .FRAME_CLOCKS  (FRAME_CLOCKS),
        .TRIM_CLOCKS   (TRIM_CLOCKS),
        .RAW_CLOCKS    (RAW_CLOCKS),
        .SAMPLE_CLOCKS (SAMPLE_CLOCKS)
    ) control (
        .clk, .rst_n, .cmp(cmpout), .cal, .raw, .load, .code_in,
        .reset, .reset_sample, .integrate, .sample, .suben, .cmpclk, .trim, .busy
    );

    rendi_model channel (
        .reset, .integrate, .sample, .suben, .cmpclk, .trim, .i_photo, .out, .out_reset, .cmpout
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Failures
    // ------------------------------------------------------------------

    int    failures = 0;
    int    unknown  = 0;
    int    case_start;
    string case_name;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %.2f us: %s", $realtime, what);
    endtask

    task automatic begin_case(input string name);
        case_name  = name;
        case_start = failures;
    endtask

    task automatic end_case();
        if (failures == case_start)
            $display("case %-34s pass", case_name);
        else
            $display("case %-34s %0d failed checks", case_name, failures - case_start);
    endtask

    task automatic report();
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ------------------------------------------------------------------
    // Unknown outputs in and after reset
    // ------------------------------------------------------------------

    bit watching = 1'b0;

    // Reduction XOR is x when any bit is x or z
    function automatic bit outputs_unknown();
        return (^{reset, reset_sample, integrate, sample, suben, cmpclk, trim, busy}) === 1'bx;
    endfunction

    task automatic check_known(input string when);
        if (outputs_unknown()) begin
            unknown++;
            fail($sformatf("unknown output %s: RST %b SMR %b INT %b SMP %b SUBEN %b CMPCLK %b T %b busy %b",
                           when, reset, reset_sample, integrate, sample, suben, cmpclk, trim, busy));
        end
    endtask

    always @(clk)
        if (watching)
            #0.01 check_known("after a clock edge");

    always @(negedge rst_n) begin
        watching = 1'b1;
        #0.001;
        check_known("just after rst_n fell");
        if (!(reset === 1'b1 && reset_sample === 1'b0 && integrate === 1'b1 && sample === 1'b0 && suben === 1'b1 &&
              cmpclk === 1'b0 && trim === 6'd32 && busy === 1'b0))
            fail($sformatf("outputs off their reset levels just after rst_n fell: RST %b INT %b SMP %b SUBEN %b CMPCLK %b T %0d busy %b",
                           reset, integrate, sample, suben, cmpclk, trim, busy));
    end

    // ------------------------------------------------------------------
    // Rules at every clock
    // ------------------------------------------------------------------

    logic [5:0] last_trim;
    logic       last_suben, last_reset, last_reset_sample;
    bit         running = 1'b0;
    bit         waiting = 1'b0;
    bit         frame_open, frame_raw, frame_strobed, after_raw;
    int         wait_run, reset_run, integrate_run, sample_run, reset_sample_run;
    int         strobes = 0;

    always @(posedge cmpclk)
        strobes++;

    task automatic open_frame();
        frame_open    = 1'b1;
        frame_raw     = 1'b0;
        frame_strobed = 1'b0;
        integrate_run = 0;
        sample_run    = 0;
    endtask

    task automatic close_frame();
        if (sample_run != SAMPLE_CLOCKS)
            fail($sformatf("a frame held SMP for %0d clocks, expected %0d", sample_run, SAMPLE_CLOCKS));
        if (frame_raw) begin
            if (integrate_run != RAW_CLOCKS)
                fail($sformatf("a frame with SUBEN low integrated for %0d clocks, expected %0d",
                               integrate_run, RAW_CLOCKS));
            if (frame_strobed)
                fail("a frame with SUBEN low strobed the comparator");
        end else if (frame_strobed) begin
            if (integrate_run != TRIM_CLOCKS)
                fail($sformatf("a search frame integrated for %0d clocks, expected %0d",
                               integrate_run, TRIM_CLOCKS));
        end else if (integrate_run != FRAME_CLOCKS) begin
            fail($sformatf("a normal frame integrated for %0d clocks, expected %0d",
                           integrate_run, FRAME_CLOCKS));
        end
    endtask

    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            running = 1'b0;
        end else if (!running) begin
            running          = 1'b1;
            waiting          = 1'b1;
            wait_run         = 0;
            reset_sample_run = 0;
            frame_open       = 1'b0;
            after_raw        = 1'b0;
        end else begin
            if (trim !== last_trim && !(reset && last_reset))
                fail($sformatf("code moved from %0d to %0d outside RST", last_trim, trim));
            if (suben !== last_suben && !(reset && last_reset))
                fail("SUBEN moved outside RST");
            if (reset && !integrate)
                fail("RST asserted with INT open");
            if (sample && (integrate || reset))
                fail("SMP asserted while INT or RST is closed");
            if (cmpclk && (integrate || reset || sample))
                fail("CMPCLK asserted while INT, RST or SMP is closed");
            if (reset_sample && !reset)
                fail("reset-level sample asserted outside RST");

            // The reset level is sampled in the last clock of every RST
            if (reset && !last_reset)
                reset_sample_run = 0;
            if (reset_sample)
                reset_sample_run++;
            if (!reset && last_reset && !(last_reset_sample && reset_sample_run == 1))
                fail($sformatf("RST ended with the reset-level sample in %0d clocks, expected its last alone",
                               reset_sample_run));
        end

        if (running && waiting) begin
            if (sample || cmpclk)
                fail("SMP or CMPCLK during the start-up wait");
            if (reset) begin
                wait_run++;
            end else begin
                if (wait_run < WAIT_CLOCKS)
                    fail($sformatf("the start-up wait held RST for %0d clocks, expected at least %0d",
                                   wait_run, WAIT_CLOCKS));
                waiting = 1'b0;
                open_frame();
            end
        end else if (running) begin
            // Frame ends as RST rises
            if (reset && !last_reset) begin
                if (frame_open)
                    close_frame();
                after_raw = frame_raw;
                reset_run = 0;
            end
            if (reset)
                reset_run++;
            if (!reset && last_reset) begin
                if (reset_run != (after_raw ? RECOVER_CLOCKS : RESET_CLOCKS))
                    fail($sformatf("RST held %0d clocks after a frame with SUBEN %s, expected %0d",
                                   reset_run, after_raw ? "low" : "high",
                                   after_raw ? RECOVER_CLOCKS : RESET_CLOCKS));
                open_frame();
            end
        end

        if (running && !waiting) begin
            if (integrate && !reset) begin
                integrate_run++;
                if (!suben)
                    frame_raw = 1'b1;
            end
            if (sample)
                sample_run++;
            if (cmpclk)
                frame_strobed = 1'b1;
        end

        last_trim         = trim;
        last_suben        = suben;
        last_reset        = reset;
        last_reset_sample = reset_sample;
    end

    // ------------------------------------------------------------------
    // Model's expectations
    // ------------------------------------------------------------------

    int trial_codes [0:SEARCH_FRAMES - 1];
    int planned_code;

    // Held output as SMP falls, after `clocks` of integration
    function automatic real expected_out(input real photo, input int code, input bit enabled, input int clocks);
        real charge;
        charge = channel.net_current(photo, code, enabled) * clocks * PERIOD * US;
        return channel.readout(channel.sampled(channel.held_cto(charge)), 0.0,
                               channel.reset_output(channel.net_current(photo, code, enabled)));
    endfunction

    // Binary search over the model's decision at the search frame's length
    task automatic plan_search();
        int code, trial;
        code = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            trial_codes[5 - bit_index] = trial;
            if (!channel.decides_high(trial, real'(TRIM_CLOCKS)))
                code = trial;
        end
        trial_codes[SEARCH_FRAMES - 1] = code;
        planned_code = code;
    endtask

    function automatic int smallest_residual_code();
        int best;
        best = 0;
        for (int code = 1; code < 64; code++)
            if (magnitude(channel.residual_pct(code)) < magnitude(channel.residual_pct(best)))
                best = code;
        return best;
    endfunction

    // ------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------

    task automatic clocks_wait(input int count);
        repeat (count) @(posedge clk);
        #SKEW;
    endtask

    // Sets the photocurrent of the next frame inside the RST that follows SMP
    task automatic next_frame(input real photo);
        @(negedge sample);
        #0.1 i_photo = photo;
    endtask

    // Code, SUBEN and held output of each frame as SMP falls, then its RST
    task automatic check_frames(input int frames, input int code, input bit enabled, input int clocks);
        real expected;
        int  run;
        for (int index = 0; index < frames; index++) begin
            @(negedge sample);
            #0.01;
            expected = expected_out(i_photo, code, enabled, clocks);
            if (trim !== 6'(code))
                fail($sformatf("frame at code %0d, expected %0d", trim, code));
            if (suben !== enabled)
                fail($sformatf("frame with SUBEN %b, expected %b", suben, enabled));
            if (!(magnitude(out - expected) <= TOLERANCE))
                fail($sformatf("held output %.6f V at %.1f nA, model gives %.6f V",
                               out, i_photo * 1.0e9, expected));
            #0.09 i_photo = photos[(index + 1) % 4];

            run = 1;
            forever begin
                @(posedge clk);
                #0.01;
                if (!reset)
                    break;
                run++;
            end
            if (run != (enabled ? RESET_CLOCKS : RECOVER_CLOCKS))
                fail($sformatf("RST held %0d clocks after a frame with SUBEN %b, expected %0d",
                               run, enabled, enabled ? RESET_CLOCKS : RECOVER_CLOCKS));
        end
    endtask

    // Search from dark frames at one blind-diode ratio
    task automatic run_search(input real ratio, output int found);
        int best, frames;

        next_frame(0.0);
        channel.blind_ratio = ratio;
        plan_search();
        best = smallest_residual_code();

        cal = 1'b1;
        wait (busy);
        #SKEW cal = 1'b0;

        frames = 0;
        while (busy) begin
            @(posedge cmpclk or negedge busy);
            if (cmpclk) begin
                #0.01;
                if (frames < SEARCH_FRAMES && trim !== 6'(trial_codes[frames]))
                    fail($sformatf("search frame %0d at code %0d, expected %0d", frames, trim, trial_codes[frames]));
                if (cmpout !== channel.decides_high(trim, real'(TRIM_CLOCKS)))
                    fail($sformatf("comparator %b at code %0d, model decides %b",
                                   cmpout, trim, channel.decides_high(trim, real'(TRIM_CLOCKS))));
                frames++;
            end
        end
        #0.01;
        found = trim;

        if (frames != SEARCH_FRAMES)
            fail($sformatf("search took %0d frames, expected %0d", frames, SEARCH_FRAMES));
        if (trim !== 6'(planned_code))
            fail($sformatf("search at ratio %.2f ended at code %0d, model's search gives %0d",
                           ratio, trim, planned_code));
        if (found - best > 1 || best - found > 1)
            fail($sformatf("code %0d (residual %.3f%%) is more than one step from code %0d (residual %.3f%%)",
                           found, channel.residual_pct(found), best, channel.residual_pct(best)));
        if ((best == 0 || best == 63) && found != best)
            fail($sformatf("code %0d at a range end, expected %0d", found, best));
        $display("search at ratio %.2f: code %0d (residual %.3f%%), model's search %0d, smallest residual at code %0d (%.3f%%)",
                 ratio, found, channel.residual_pct(found), planned_code, best, channel.residual_pct(best));
    endtask

    task automatic release_reset();
        @(posedge clk);
        #SKEW rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Main
    // ------------------------------------------------------------------

    real ratios [0:6] = '{1.30, 1.20, 1.10, 1.00, 0.95, 0.92, 0.85};

    string params;
    int    found;
    int    stored_high, stored_low;
    int    strobes_before;

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params=FILE");
        channel.load(params);

        // Reset with every input unknown
        begin_case("reset_with_unknown_inputs");
        #2.2 rst_n = 1'b0;
        clocks_wait(3);
        cal     = 1'b0;
        raw     = 1'b0;
        load    = 1'b0;
        code_in = 6'd0;
        clocks_wait(1);
        release_reset();
        @(negedge reset);
        end_case();

        begin_case("frames_after_startup_code_32");
        next_frame(photos[0]);
        check_frames(4, 32, 1'b1, FRAME_CLOCKS);
        end_case();

        // Searches across the trim range
        foreach (ratios[index]) begin
            begin_case($sformatf("search_ratio_%.2f", ratios[index]));
            run_search(ratios[index], found);
            if (ratios[index] == 0.95)
                stored_high = found;
            if (ratios[index] == 1.20)
                stored_low = found;
            end_case();
        end

        // Stored code loaded during the start-up wait
        begin_case("load_during_wait");
        channel.blind_ratio = 0.95;
        clocks_wait(1);
        rst_n = 1'b0;
        clocks_wait(3);
        rst_n = 1'b1;
        clocks_wait(100);
        code_in = 6'(stored_high);
        load    = 1'b1;
        clocks_wait(4);
        load    = 1'b0;
        code_in = ~6'(stored_high);
        i_photo = photos[0];
        @(negedge reset);
        #0.01;
        if (trim !== 6'(stored_high))
            fail($sformatf("code %0d after the wait, loaded %0d", trim, stored_high));
        check_frames(4, stored_high, 1'b1, FRAME_CLOCKS);
        end_case();

        // Stored code loaded between normal frames
        begin_case("load_during_frames");
        channel.blind_ratio = 1.20;
        clocks_wait(1);
        code_in = 6'(stored_low);
        load    = 1'b1;
        clocks_wait(4);
        load    = 1'b0;
        code_in = ~6'(stored_low);
        next_frame(photos[0]);
        check_frames(4, stored_low, 1'b1, FRAME_CLOCKS);
        end_case();

        // Raw frames and the recovery after them
        begin_case("raw_frames");
        channel.blind_ratio = 1.0;
        raw = 1'b1;
        for (int clock = 0; clock < 40 && suben !== 1'b0; clock++) begin
            @(posedge clk);
            #0.01;
        end
        if (suben !== 1'b0)
            fail("no frame with SUBEN low 40 clocks after raw rose");
        #0.09 i_photo = photos[0];
        check_frames(3, trim, 1'b0, RAW_CLOCKS);
        raw = 1'b0;
        check_frames(1, trim, 1'b0, RAW_CLOCKS);
        check_frames(3, trim, 1'b1, FRAME_CLOCKS);
        end_case();

        // Reset in the third frame of a search
        begin_case("reset_during_search");
        next_frame(0.0);
        channel.blind_ratio = 1.0;
        cal = 1'b1;
        wait (busy);
        #SKEW cal = 1'b0;
        repeat (2) @(posedge cmpclk);
        clocks_wait(20);
        if (!(busy && integrate && !reset))
            fail("the search is not integrating its third frame");
        rst_n   = 1'b0;
        cal     = 1'bx;
        raw     = 1'bx;
        load    = 1'bx;
        code_in = 6'bx;
        clocks_wait(3);
        cal     = 1'b0;
        raw     = 1'b0;
        load    = 1'b0;
        code_in = 6'd0;
        release_reset();
        @(negedge reset);
        strobes_before = strobes;
        next_frame(photos[0]);
        check_frames(4, 32, 1'b1, FRAME_CLOCKS);
        if (strobes != strobes_before || busy !== 1'b0)
            fail("the search went on after reset");
        end_case();

        begin_case("search_after_reset");
        run_search(1.15, found);
        end_case();

        report();
    end

    initial begin
        #TIME_OUT;
        fail("time-out");
        report();
    end

endmodule
