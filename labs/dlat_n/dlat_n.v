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
        (D => Q) = (0.143369, 0.200024);
        (negedge GATE_N => (Q +: D)) = (0.186694, 0.179890);
        $setuphold(posedge GATE_N, posedge D, 0.066935, -0.047852);
        $setuphold(posedge GATE_N, negedge D, 0.179728, -0.148966);
`elsif LUCIL_SS_125C_1V60
        (D => Q) = (0.307533, 0.395107);
        (negedge GATE_N => (Q +: D)) = (0.368439, 0.360781);
        $setuphold(posedge GATE_N, posedge D, 0.175741, -0.118490);
        $setuphold(posedge GATE_N, negedge D, 0.328695, -0.270020);
`else
        (D => Q) = (0.199339, 0.276381);
        (negedge GATE_N => (Q +: D)) = (0.251739, 0.249599);
        $setuphold(posedge GATE_N, posedge D, 0.100830, -0.068929);
        $setuphold(posedge GATE_N, negedge D, 0.240967, -0.200236);
`endif
    endspecify
endmodule
`endcelldefine
