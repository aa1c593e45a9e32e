// Single-vector wrapper of wt_phasegen for ngspice's d_cosim.
`timescale 1ns / 1ps

module wt_phasegen_cosim (
    input  logic [2:0]  pins,     // {clk, rst_n, mode}
    output logic [92:0] outs      // {valid, lines[91:0]}
);
    wt_phasegen phasegen (
        .clk(pins[2]),
        .rst_n(pins[1]),
        .mode(pins[0]),
        .lines(outs[91:0]),
        .valid(outs[92])
    );
endmodule
