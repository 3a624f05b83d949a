// Single-vector wrapper of the trim logic for ngspice's d_cosim.
`timescale 1ns / 1ps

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
