// Single-vector wrapper of the trim logic for ngspice's d_cosim.
// A whole-nanosecond precision lets the co-simulation absorb the picoseconds by which ngspice
// steps back after a rejected time point; a finer one reports them as time reversal errors.
`timescale 1ns / 1ns

module bandtrim_cal_cosim (
    input  logic [2:0] din,  // {en, clk_osc, clk_ref}
    output logic [5:0] dout  // {done, code}
);

    bandtrim_cal calibration (
        .clk_ref(din[0]),
        .clk_osc(din[1]),
        .en     (din[2]),
        .code   (dout[4:0]),
        .done   (dout[5])
    );

endmodule
