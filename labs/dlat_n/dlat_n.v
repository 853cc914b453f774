// dlat_n: Verilog model of Lucil's cell, written by `lucil verilog` from the Liberty files.
// A latch (Liberty latch group: enable "!GATE_N", data_in "D"):
// Q follows D while the enable holds and keeps its value otherwise.
// Path delays (ns) are the Liberty tables' cell_rise and cell_fall at input transition 0.05 ns
// and output load 0.005 pF; the timing checks (ns) are the constraint tables at 0.05 ns on both
// pins, setup and hold of each edge of D in one $setuphold, recovery and removal in one $recrem
// (the standard's $hold and $removal take no negative limit).
// lucil_tt_027C_1v80.lib (tt_027C_1v80) by default,
// lucil_ss_125C_1v60.lib (ss_125C_1v60) with `define LUCIL_SS_125C_1V60,
// lucil_ff_n40C_1v95.lib (ff_n40C_1v95) with `define LUCIL_FF_N40C_1V95.
// Port order is the cell's interface order: inputs, output, VPWR, VGND, VPB, VNB.
`timescale 1ns / 1fs
`celldefine
module dlat_n (D, GATE_N, Q, VPWR, VGND, VPB, VNB);
    input D;
    input GATE_N;
    output Q;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    reg IQ;
    always @(*) begin
        if (~GATE_N) IQ = D;
    end
    assign Q = IQ;

    specify
`ifdef LUCIL_FF_N40C_1V95
        (D => Q) = (0.143636, 0.200016);
        (negedge GATE_N => (Q +: D)) = (0.187099, 0.179726);
        $setuphold(posedge GATE_N, posedge D, 0.066325, -0.048014);
        $setuphold(posedge GATE_N, negedge D, 0.179850, -0.149333);
`elsif LUCIL_SS_125C_1V60
        (D => Q) = (0.307944, 0.395055);
        (negedge GATE_N => (Q +: D)) = (0.368375, 0.360611);
        $setuphold(posedge GATE_N, posedge D, 0.177002, -0.119629);
        $setuphold(posedge GATE_N, negedge D, 0.328776, -0.270589);
`else
        (D => Q) = (0.199454, 0.276275);
        (negedge GATE_N => (Q +: D)) = (0.251934, 0.249412);
        $setuphold(posedge GATE_N, posedge D, 0.102539, -0.069580);
        $setuphold(posedge GATE_N, negedge D, 0.240885, -0.200602);
`endif
    endspecify
endmodule
`endcelldefine
