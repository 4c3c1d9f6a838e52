// ---------------------------------------------------------------------------
// rendi_model.sv  real-number model of the RENDI channel
// ---------------------------------------------------------------------------

`timescale 1us / 100ns

module rendi_model (
    input  logic       reset,
    input  logic       integrate,
    input  logic       sample,
    input  logic       suben,
    input  logic       cmpclk,
    input  logic [5:0] trim,
    input  real        i_photo,
    output real        out,
    output real        out_reset,
    output logic       cmpout
);

    // ------------------------------------------------------------------
    // Parameters of one corner, from block simulations (SI units)
    // ------------------------------------------------------------------

    real vref;              // V, reference at the channel
    real v_reset;           // V, CTO - VREF in reset
    real v_inject;          // V, frame offset at zero charge (INT opening)
    real gain;              // V/C, held CTO per charge, from two photocurrents
    real i_dark;            // A, detector dark current at VREF
    real i_blind;           // A, blind-diode current
    real i_off;             // A, drawn from DET with SUBEN low (leakage)
    real ped0;              // V, pedestal at VREF
    real ped_slope;         // pedestal per volt of CTO below VREF
    real buf0;              // V, buffer offset at VREF
    real buf_slope;         // buffer offset per volt of HLD below VREF
    real droop;             // V/s, held value's drift
    real r_offset;          // V, reset-level line above CTO in reset, at no current
    real r_slope;           // V/A, reset-level line per amp through the reset switch
    real cmp_offset;        // V, comparator threshold on the read-out
    real mirror_error [0:63];

    // Bench settings
    real blind_ratio = 1.0;
    bit  loaded      = 1'b0;

    localparam real US          = 1.0e-6;
    localparam real STROBE_HOLD = 2.0;

    // ------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------

    // One "name value" pair a line; '#' starts a comment. Every scalar and
    // every code's mirror_error_N must be given, so a short file stops the run.
    task automatic load(input string path);
        integer     fd, count, code;
        string      line, name, suffix;
        real        value;
        bit [63:0]  codes_seen;
        int         scalars_seen;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "rendi_model: cannot open %s", path);
        codes_seen   = '0;
        scalars_seen = 0;
        while ($fgets(line, fd)) begin
            name  = "";
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "rendi_model: unreadable line in %s: %s", path, line);
            if (name.len() > 13 && name.substr(0, 12) == "mirror_error_") begin
                suffix = name.substr(13, name.len() - 1);
                code   = suffix.atoi();
                if (code < 0 || code > 63)
                    $fatal(1, "rendi_model: code %0d out of range", code);
                mirror_error[code] = value;
                codes_seen[code]   = 1'b1;
                continue;
            end
            scalars_seen++;
            if      (name == "vref")       vref       = value;
            else if (name == "v_reset")    v_reset    = value;
            else if (name == "v_inject")   v_inject   = value;
            else if (name == "gain")       gain       = value;
            else if (name == "i_dark")     i_dark     = value;
            else if (name == "i_blind")    i_blind    = value;
            else if (name == "i_off")      i_off      = value;
            else if (name == "ped0")       ped0       = value;
            else if (name == "ped_slope")  ped_slope  = value;
            else if (name == "buf0")       buf0       = value;
            else if (name == "buf_slope")  buf_slope  = value;
            else if (name == "droop")      droop      = value;
            else if (name == "r_offset")   r_offset   = value;
            else if (name == "r_slope")    r_slope    = value;
            else if (name == "cmp_offset") cmp_offset = value;
            else $fatal(1, "rendi_model: unknown parameter %s", name);
        end
        $fclose(fd);
        if (scalars_seen != 15 || codes_seen != '1)
            $fatal(1, "rendi_model: %s gives %0d of 15 scalars and %0d of 64 codes",
                   path, scalars_seen, $countones(codes_seen));
        loaded = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------

    // Subtraction current drawn from DET
    function automatic real core_current(input int code, input bit enabled);
        if (!enabled)
            return i_off;
        return blind_ratio * i_blind * (168.0 + code) / 200.0 * (1.0 + mirror_error[code]) + i_off;
    endfunction

    // Current integrated on Cint
    function automatic real net_current(input real photo, input int code, input bit enabled);
        return photo + i_dark - core_current(code, enabled);
    endfunction

    // Static CTO after INT opens
    function automatic real held_cto(input real charge);
        return vref + v_reset + v_inject - gain * charge;
    endfunction

    // Held value as SMP falls
    function automatic real sampled(input real cto);
        return cto + ped0 + ped_slope * (vref - cto);
    endfunction

    // Signal line, `hold_us` after SMP fell
    function automatic real held_output(input real held, input real hold_us);
        real hld;
        hld = held + droop * hold_us * US;
        return hld + buf0 + buf_slope * (vref - hld);
    endfunction

    // Reset-level line: the sample opens as RST falls, on CTO's reset level,
    // which the frame's current through the reset switch moves
    function automatic real reset_output(input real current);
        return vref + v_reset + r_offset + r_slope * current;
    endfunction

    // Read-out, the signal line less the reset-level line
    function automatic real readout(input real held, input real hold_us, input real reset_level);
        return held_output(held, hold_us) - reset_level;
    endfunction

    // Residual of a dark frame, share of the raw frame's current
    function automatic real residual_pct(input int code);
        return 100.0 * net_current(0.0, code, 1'b1) / net_current(0.0, code, 1'b0);
    endfunction

    // Read-out after a dark frame of `frame_us`, as SMP falls
    function automatic real dark_output(input int code, input real frame_us);
        real current;
        current = net_current(0.0, code, 1'b1);
        return readout(sampled(held_cto(current * frame_us * US)), 0.0, reset_output(current));
    endfunction

    // Comparator decision after a dark frame of `frame_us`, strobed two clocks after SMP falls
    function automatic bit decides_high(input int code, input real frame_us);
        real current;
        current = net_current(0.0, code, 1'b1);
        return readout(sampled(held_cto(current * frame_us * US)), STROBE_HOLD, reset_output(current)) > cmp_offset;
    endfunction

    // ------------------------------------------------------------------
    // Frames
    // ------------------------------------------------------------------

    real charge, last_time, cto, hld, hold_start;
    real present_current;
    bit  integrating;

    function automatic real now_us();
        return $realtime;
    endfunction

    // Charge piece by piece, so a change of current, code or SUBEN counts
    always @(i_photo, trim, suben, reset, integrate) begin
        if (integrating)
            charge = charge + present_current * (now_us() - last_time) * US;
        if (integrating && !integrate && !reset)
            cto = held_cto(charge);
        integrating     = !reset && integrate;
        last_time       = now_us();
        present_current = loaded ? net_current(i_photo, trim, suben) : 0.0;
        // CTO keeps the last frame's value here, because SMP falls as RST rises
        if (reset)
            charge = 0.0;
    end

    // Read-out hold_us after SMP fell
    function automatic real output_at(input real hold_us);
        return readout(hld, hold_us, out_reset);
    endfunction

    always @(negedge reset)
        out_reset = loaded ? reset_output(net_current(i_photo, trim, suben)) : 0.0;

    always @(negedge sample) begin
        hld        = sampled(cto);
        hold_start = now_us();
        out        = output_at(0.0);
    end

    always @(posedge cmpclk)
        cmpout <= output_at(now_us() - hold_start) > cmp_offset;

    initial begin
        charge          = 0.0;
        cto             = 0.0;
        hld             = 0.0;
        out             = 0.0;
        out_reset       = 0.0;
        last_time       = 0.0;
        hold_start      = 0.0;
        present_current = 0.0;
        integrating     = 1'b0;
        cmpout          = 1'b0;
    end

endmodule
