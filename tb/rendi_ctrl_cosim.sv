// ---------------------------------------------------------------------------
// rendi_ctrl_cosim.sv  rendi_ctrl packed for ngspice's d_cosim
// ---------------------------------------------------------------------------

`timescale 1us / 100ns

// d_cosim lists a vector's bits from the top down, so din[11] is the first
// node of the deck's input list and dout[0] the last of its output list.
// The 100 ns precision is the co-simulation's time step. ngspice steps back
// when it rejects a time point after a logic input changed, and the Icarus
// shim reports an error, which voids the run, for any step back longer than
// one tick: at 1 ns a channel run failed so at ss_cold on a step back of
// 37 ns. Outputs then reach the deck up to a tick late, so benches measure
// each frame by its own edges.
module rendi_ctrl_cosim #(
    parameter int WAIT_CLOCKS = 8
) (
    input  logic [11:0] din,
    output logic [12:0] dout
);

    rendi_ctrl #(.WAIT_CLOCKS(WAIT_CLOCKS)) control (
        .clk         (din[11]),
        .rst_n       (din[10]),
        .cmp         (din[9]),
        .cal         (din[8]),
        .raw         (din[7]),
        .load        (din[6]),
        .code_in     (din[5:0]),
        .reset       (dout[12]),
        .reset_sample(dout[11]),
        .integrate   (dout[10]),
        .sample      (dout[9]),
        .suben       (dout[8]),
        .cmpclk      (dout[7]),
        .trim        (dout[6:1]),
        .busy        (dout[0])
    );

endmodule
