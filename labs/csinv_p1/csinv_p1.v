// csinv_p1: Verilog model of Lucil's cell, written by `lucil verilog` from the Liberty files.
// Path delays (ns) are the Liberty tables' cell_rise and cell_fall at input transition
// 0.05 ns and output load 0.005 pF: lucil_tt_027C_1v80.lib (tt_027C_1v80) by default,
// lucil_ss_125C_1v60.lib (ss_125C_1v60) with `define LUCIL_SS_125C_1V60,
// lucil_ff_n40C_1v95.lib (ff_n40C_1v95) with `define LUCIL_FF_N40C_1V95.
// Port order is the cell's interface order: inputs, output, VSTARVE (the starved supply), VPWR, VGND, VPB, VNB.
`timescale 1ns / 1fs
`celldefine
module csinv_p1 (A, Y, VSTARVE, VPWR, VGND, VPB, VNB);
    input A;
    output Y;
    inout VSTARVE;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign Y = ~A;

    specify
`ifdef LUCIL_FF_N40C_1V95
        (A => Y) = (0.370195, 0.042982);
`elsif LUCIL_SS_125C_1V60
        (A => Y) = (0.600330, 0.082316);
`else
        (A => Y) = (0.468114, 0.056796);
`endif
    endspecify
endmodule
`endcelldefine
