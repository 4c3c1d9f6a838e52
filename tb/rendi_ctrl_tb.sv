// ---------------------------------------------------------------------------
// rendi_ctrl_tb.sv  self-checking testbench of the control logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module rendi_ctrl_tb;

    localparam int WAIT_CLOCKS    = 16;
    localparam int PERIOD         = 1000;
    localparam int RECOVER_CLOCKS = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       cal = 1'b0;
    logic       raw = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       reset, reset_sample, integrate, sample, suben, cmpclk, busy;
    logic [5:0] trim;

    int failures = 0;
    int unknown = 0;
    int target = 42;

    rendi_ctrl #(.WAIT_CLOCKS(WAIT_CLOCKS)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Reduction XOR is x when any bit is x or z
    function automatic bit unknown_outputs();
        return (^{reset, reset_sample, integrate, sample, suben, cmpclk, trim, busy}) === 1'bx;
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // Comparator stand-in: the held output sits above VREF once the code over-subtracts
    always @(posedge cmpclk) cmp <= (int'(trim) > target);

    // ------------------------------------------------------------------
    // Rules that hold at every clock
    // ------------------------------------------------------------------

    logic [5:0] last_trim;
    logic       last_suben;
    int         clocks = 0;
    int         reset_run = 0;
    int         reset_clocks = 0;

    always @(posedge clk) begin
        if (reset)
            reset_run <= reset_run + 1;
        else if (reset_run > 0) begin
            reset_clocks <= reset_run;
            reset_run    <= 0;
        end
    end

    always @(posedge clk) begin
        clocks++;
        if (rst_n) begin
            if (unknown_outputs()) begin
                unknown++;
                fail("an output is unknown");
            end
            if (trim !== last_trim && !reset)
                fail($sformatf("code moved from %0d to %0d outside RST", last_trim, trim));
            if (suben !== last_suben && !reset)
                fail("SUBEN moved outside RST");
            if (sample && integrate)
                fail("SMP asserted while INT is closed");
            if (reset && !integrate)
                fail("RST asserted with INT open");
            if (reset_sample && !reset)
                fail("reset-level sample asserted outside RST");
        end
        last_trim  <= trim;
        last_suben <= suben;
    end

    // ------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------

    task automatic clocks_wait(int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic wait_frame_start();
        @(posedge reset);
    endtask

    int start_clock;
    int settle;

    initial begin
        // Reset: outputs known and at their safe levels
        #(PERIOD * 3 + 100);
        if (unknown_outputs()) begin
            unknown++;
            fail("an output is unknown in reset");
        end
        if (!(reset && integrate && suben && !sample && !cmpclk && trim == 6'd32))
            fail("reset levels are not RST, INT, SUBEN high and code 32");
        rst_n = 1'b1;
        start_clock = clocks;

        // Start-up wait: no sample and no strobe
        while (reset && clocks - start_clock < WAIT_CLOCKS + 4) begin
            @(posedge clk);
            if (sample || cmpclk)
                fail("sample or strobe during the start-up wait");
        end
        if (clocks - start_clock < WAIT_CLOCKS)
            fail($sformatf("the wait ended after %0d clocks", clocks - start_clock));

        // Normal frames run with code 32
        clocks_wait(12);
        if (trim != 6'd32 || !suben)
            fail("a normal frame after reset does not use code 32 with SUBEN high");

        // Trim search ends at the largest code that still under-subtracts
        cal = 1'b1;
        wait (busy);
        cal = 1'b0;
        wait (!busy);
        if (trim != 6'(target))
            fail($sformatf("search ended at %0d, expected %0d", trim, target));

        target = 17;
        cal = 1'b1;
        wait (busy);
        cal = 1'b0;
        wait (!busy);
        if (trim != 6'(target))
            fail($sformatf("search ended at %0d, expected %0d", trim, target));

        // Raw frames steer the pair away
        raw = 1'b1;
        wait_frame_start();
        wait_frame_start();
        clocks_wait(3);
        if (suben)
            fail("SUBEN high in a raw frame");
        raw = 1'b0;
        @(posedge suben);
        settle = 0;
        while (reset) begin
            @(posedge clk);
            settle++;
        end
        if (settle < RECOVER_CLOCKS - 1)
            fail($sformatf("integration began %0d clocks after SUBEN rose, expected %0d", settle, RECOVER_CLOCKS - 1));
        wait_frame_start();
        clocks_wait(4);
        if (!suben)
            fail("SUBEN low after raw frames ended");
        if (reset_clocks != 2)
            fail($sformatf("a frame with SUBEN high held RST for %0d clocks, expected 2", reset_clocks));

        // Stored code: read out, reset, load back
        code_in = trim;
        rst_n = 1'b0;
        clocks_wait(2);
        if (trim != 6'd32)
            fail("reset did not return the code to 32");
        rst_n = 1'b1;
        load = 1'b1;
        clocks_wait(4);
        load = 1'b0;
        while (reset) @(posedge clk);
        if (trim != 6'd17)
            fail($sformatf("loaded code is %0d after the wait, expected 17", trim));

        // A load after the wait takes effect at the next RST
        code_in = 6'd50;
        load = 1'b1;
        clocks_wait(4);
        load = 1'b0;
        clocks_wait(12);
        if (trim != 6'd50)
            fail($sformatf("loaded code is %0d, expected 50", trim));

        report();
    end

    task automatic report();
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        #(PERIOD * 5000);
        fail("time-out");
        report();
    end

endmodule
