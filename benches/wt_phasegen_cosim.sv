// Scalar-port wrapper of wt_phasegen for ngspice's d_cosim.
`timescale 1ns / 1ps

// Icarus' d_cosim shim passes only the low 32 bits of a vector port and stalls on some widths,
// so every line is a port of its own.
module wt_phasegen_cosim (
    input  logic clk, rst_n, mode,
    output logic valid,
    output logic
    l0, l1, l2, l3, l4, l5, l6, l7, l8, l9, l10, l11,
    l12, l13, l14, l15, l16, l17, l18, l19, l20, l21, l22, l23,
    l24, l25, l26, l27, l28, l29, l30, l31, l32, l33, l34, l35,
    l36, l37, l38, l39, l40, l41, l42, l43, l44, l45, l46, l47,
    l48, l49, l50, l51, l52, l53, l54
);
    logic [wt_lines_pkg::PHYSICAL-1:0] lines;

    wt_phasegen phasegen (.clk(clk), .rst_n(rst_n), .mode(mode), .lines(lines), .valid(valid));

    assign {l7, l6, l5, l4, l3, l2, l1, l0} = lines[7:0];
    assign {l15, l14, l13, l12, l11, l10, l9, l8} = lines[15:8];
    assign {l23, l22, l21, l20, l19, l18, l17, l16} = lines[23:16];
    assign {l31, l30, l29, l28, l27, l26, l25, l24} = lines[31:24];
    assign {l39, l38, l37, l36, l35, l34, l33, l32} = lines[39:32];
    assign {l47, l46, l45, l44, l43, l42, l41, l40} = lines[47:40];
    assign {l54, l53, l52, l51, l50, l49, l48} = lines[54:48];
endmodule
