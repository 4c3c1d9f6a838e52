// ---------------------------------------------------------------------------
// rendi_ctrl.sv  frame sequencer and trim search of the RENDI channel
// ---------------------------------------------------------------------------

`timescale 1us / 100ns

module rendi_ctrl #(
    parameter int WAIT_CLOCKS    = 2048,
    parameter int RESET_CLOCKS   = 2,
    parameter int RECOVER_CLOCKS = 20,
    parameter int FRAME_CLOCKS   = 1,
    parameter int TRIM_CLOCKS    = 50,
    parameter int RAW_CLOCKS     = 5,
    parameter int SAMPLE_CLOCKS  = 1,
    parameter int SETTLE_CLOCKS  = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       cal,
    input  logic       raw,
    input  logic       load,
    input  logic [5:0] code_in,
    output logic       reset,
    output logic       reset_sample,
    output logic       integrate,
    output logic       sample,
    output logic       suben,
    output logic       cmpclk,
    output logic [5:0] trim,
    output logic       busy
);

    localparam logic [5:0] MIDSCALE = 6'd32;

    typedef enum logic [2:0] {
        WAIT,
        RESET,
        INTEGRATE,
        OPEN,
        SAMPLE,
        SETTLE,
        STROBE,
        DECIDE
    } phase_t;

    typedef enum logic [1:0] {
        NORMAL,
        SEARCH,
        VERIFY,
        RAW
    } frame_t;

    phase_t      phase;
    frame_t      frame;
    logic [11:0] count;
    logic [11:0] reset_length;
    logic [2:0]  bit_index;
    logic [5:0]  code;
    logic [5:0]  next_code;
    logic        enable;
    logic        next_enable;

    // ------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------

    logic [1:0] cal_sync, raw_sync, load_sync;
    logic       cal_seen, load_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_sync  <= '0;
            raw_sync  <= '0;
            load_sync <= '0;
            cal_seen  <= 1'b0;
            load_seen <= 1'b0;
        end else begin
            cal_sync  <= {cal_sync[0], cal};
            raw_sync  <= {raw_sync[0], raw};
            load_sync <= {load_sync[0], load};
            cal_seen  <= cal_sync[1];
            load_seen <= load_sync[1];
        end
    end

    wire cal_rise  = cal_sync[1] & ~cal_seen;
    wire load_rise = load_sync[1] & ~load_seen;

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------

    function automatic logic [11:0] integration_clocks(frame_t kind);
        case (kind)
            SEARCH, VERIFY: return 12'(TRIM_CLOCKS);
            RAW:            return 12'(RAW_CLOCKS);
            default:        return 12'(FRAME_CLOCKS);
        endcase
    endfunction

    wire last      = (count == 12'd1);
    wire searching = (frame == SEARCH) || (frame == VERIFY);

    logic       cal_pending, load_pending;
    logic [5:0] load_code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= WAIT;
            frame        <= NORMAL;
            count        <= 12'(WAIT_CLOCKS);
            reset_length <= 12'(RESET_CLOCKS);
            bit_index    <= 3'd0;
            code         <= MIDSCALE;
            next_code    <= MIDSCALE;
            enable       <= 1'b1;
            next_enable  <= 1'b1;
            cal_pending  <= 1'b0;
            load_pending <= 1'b0;
            load_code    <= MIDSCALE;
        end else begin
            if (cal_rise)
                cal_pending <= 1'b1;
            if (load_rise) begin
                load_pending <= 1'b1;
                load_code    <= code_in;
            end

            // The code and SUBEN move one clock into RST
            if (phase == WAIT || (phase == RESET && count == reset_length)) begin
                code   <= next_code;
                enable <= next_enable;
            end

            // A stored code is taken during the start-up wait
            if (phase == WAIT && load_pending) begin
                next_code    <= load_code;
                load_pending <= 1'b0;
            end

            if (!last) begin
                count <= count - 12'd1;
            end else begin
                case (phase)
                    RESET: begin
                        phase <= INTEGRATE;
                        count <= integration_clocks(frame);
                    end
                    INTEGRATE: begin
                        phase <= OPEN;
                        count <= 12'd1;
                    end
                    OPEN: begin
                        phase <= SAMPLE;
                        count <= 12'(SAMPLE_CLOCKS);
                    end
                    SAMPLE: begin
                        if (searching) begin
                            phase <= SETTLE;
                            count <= 12'(SETTLE_CLOCKS);
                        end else begin
                            // After a frame with SUBEN low the steering settles for about 15 us
                            // (gate line and cascode line), so that reset is held longer.
                            phase        <= RESET;
                            count        <= enable ? 12'(RESET_CLOCKS) : 12'(RECOVER_CLOCKS);
                            reset_length <= enable ? 12'(RESET_CLOCKS) : 12'(RECOVER_CLOCKS);
                        end
                    end
                    SETTLE: begin
                        phase <= STROBE;
                        count <= 12'd1;
                    end
                    STROBE: begin
                        phase <= DECIDE;
                        count <= 12'd1;
                    end
                    default: begin
                        phase        <= RESET;
                        count        <= 12'(RESET_CLOCKS);
                        reset_length <= 12'(RESET_CLOCKS);
                    end
                endcase

                // Next frame, chosen as the present one ends
                if ((phase == SAMPLE && !searching) || phase == DECIDE || phase == WAIT) begin
                    if (phase == DECIDE && frame == SEARCH) begin
                        // A high decision means the trial bit over-subtracts
                        if (cmp)
                            next_code[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            frame <= VERIFY;
                        end else begin
                            next_code[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                        next_enable <= 1'b1;
                    end else if (cal_pending) begin
                        frame       <= SEARCH;
                        bit_index   <= 3'd5;
                        next_code   <= MIDSCALE;
                        next_enable <= 1'b1;
                        cal_pending <= 1'b0;
                    end else if (load_pending) begin
                        frame        <= NORMAL;
                        next_code    <= load_code;
                        next_enable  <= 1'b1;
                        load_pending <= 1'b0;
                    end else if (raw_sync[1]) begin
                        frame       <= RAW;
                        next_enable <= 1'b0;
                    end else begin
                        frame       <= NORMAL;
                        next_enable <= 1'b1;
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset        <= 1'b1;
            reset_sample <= 1'b0;
            integrate    <= 1'b1;
            sample       <= 1'b0;
            suben        <= 1'b1;
            cmpclk       <= 1'b0;
            trim         <= MIDSCALE;
            busy         <= 1'b0;
        end else begin
            reset        <= (phase == WAIT) || (phase == RESET);
            // The reset level is sampled in the last clock of RST, so the frame
            // before keeps its reset level on the line until then
            reset_sample <= (phase == RESET) && last;
            integrate    <= (phase == WAIT) || (phase == RESET) || (phase == INTEGRATE);
            sample       <= (phase == SAMPLE);
            suben        <= enable;
            cmpclk       <= (phase == STROBE);
            trim         <= code;
            busy         <= searching || cal_pending;
        end
    end

endmodule
