// ---------------------------------------------------------------------------
// rendi_model_tb.sv  channel model under its own logic
// ---------------------------------------------------------------------------

`timescale 1us / 100ns

// Plusargs
//   +params=FILE   parameters of one corner (required)
//   +sweep=FILE    photocurrent a frame, one value in A a line, at code +code=N
//   +search        trim search from a dark frame, then the code and residual
//   +code=N +residual   residual of code N with these parameters, no simulation
//   +transfer      residual and 50 us dark-frame output at every code
module rendi_model_tb;

    // Same timing as the channel benches: 1 MHz clock rising at 0.5 us,
    // reset released at 2 us, a stored code loaded at 3 us
    localparam real PERIOD = 1.0;
    localparam real HOLD   = 0.9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal = 1'b0;
    logic       raw = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code_in = 6'd32;
    real        i_photo = 0.0;

    logic       reset, integrate, sample, suben, cmpclk, busy, cmpout;
    logic [5:0] trim;
    real        out, out_reset;

    rendi_ctrl #(.WAIT_CLOCKS(8)) control (
        .clk, .rst_n, .cmp(cmpout), .cal, .raw, .load, .code_in,
        .reset, .integrate, .sample, .suben, .cmpclk, .trim, .busy
    );

    rendi_model channel (
        .reset, .integrate, .sample, .suben, .cmpclk, .trim, .i_photo, .out, .out_reset, .cmpout
    );

    initial begin
        #(PERIOD / 2) clk = 1'b1;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // ------------------------------------------------------------------
    // Photocurrent sweep
    // ------------------------------------------------------------------

    real currents [$];
    int  frame = 0;

    task automatic read_sweep(input string path);
        integer fd;
        string  line;
        real    value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", path);
        while ($fgets(line, fd))
            if ($sscanf(line, "%f", value) == 1)
                currents.push_back(value);
        $fclose(fd);
        if (currents.size() == 0)
            $fatal(1, "%s holds no photocurrent", path);
    endtask

    // RST rises as SMP falls, so each frame's current is set 0.3 us into its
    // RST while the previous frame is held
    task automatic run_sweep();
        i_photo = currents[0];
        $display("frame 0 start %.1f us current %.4e", $realtime, currents[0]);
        foreach (currents[index]) begin
            @(negedge sample);
            #0.3;
            if (index + 1 < currents.size()) begin
                i_photo = currents[index + 1];
                $display("frame %0d start %.1f us current %.4e", index + 1, $realtime, currents[index + 1]);
            end
            #(HOLD - 0.3) $display("held %0d %.7f", index, out_now());
        end
    endtask

    function automatic real out_now();
        return channel.output_at($realtime - channel.hold_start);
    endfunction

    // ------------------------------------------------------------------
    // Main
    // ------------------------------------------------------------------

    string params, sweep;
    int    code;

    initial begin
        if (!$value$plusargs("params=%s", params))
            $fatal(1, "no +params=FILE");
        channel.load(params);

        if ($test$plusargs("residual")) begin
            if (!$value$plusargs("code=%d", code))
                $fatal(1, "+residual needs +code=N");
            $display("code = %0d", code);
            $display("residual_pct = %.5f", channel.residual_pct(code));
            $finish;
        end

        if ($test$plusargs("transfer")) begin
            for (int trial = 0; trial < 64; trial++)
                $display("transfer %0d %.5f %.7f", trial, channel.residual_pct(trial),
                         channel.dark_output(trial, 50.0));
            $finish;
        end

        if ($value$plusargs("code=%d", code))
            code_in = 6'(code);
        #2.0 rst_n = 1'b1;
        #1.0 load = 1'b1;
        #2.0 load = 1'b0;

        if ($value$plusargs("sweep=%s", sweep)) begin
            read_sweep(sweep);
            run_sweep();
        end else if ($test$plusargs("search")) begin
            @(negedge reset);
            cal = 1'b1;
            @(posedge busy);
            cal = 1'b0;
            @(negedge busy);
            $display("code = %0d", trim);
            $display("residual_pct = %.5f", channel.residual_pct(trim));
        end else begin
            $fatal(1, "give +sweep=FILE, +search or +residual");
        end
        $finish;
    end

    initial begin
        #20000;
        $fatal(1, "time-out at 20 ms");
    end

endmodule
