// dlat_p: Verilog model of Lucil's cell, written by `lucil verilog` from the Liberty files.
// A latch (Liberty latch group: enable "GATE", data_in "D"):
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
module dlat_p (D, GATE, Q, VPWR, VGND, VPB, VNB);
    input D;
    input GATE;
    output Q;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    reg IQ;
    always @(*) begin
        if (GATE) IQ = D;
    end
    assign Q = IQ;

    specify
`ifdef LUCIL_FF_N40C_1V95
        (D => Q) = (0.141323, 0.200374);
        (posedge GATE => (Q +: D)) = (0.134749, 0.201460);
        $setuphold(negedge GATE, posedge D, 0.101725, -0.080566);
        $setuphold(negedge GATE, negedge D, 0.128988, -0.101725);
`elsif LUCIL_SS_125C_1V60
        (D => Q) = (0.302534, 0.395910);
        (posedge GATE => (Q +: D)) = (0.277255, 0.416439);
        $setuphold(negedge GATE, posedge D, 0.236003, -0.180257);
        $setuphold(negedge GATE, negedge D, 0.265299, -0.207113);
`else
        (D => Q) = (0.195990, 0.276736);
        (posedge GATE => (Q +: D)) = (0.183889, 0.282604);
        $setuphold(negedge GATE, posedge D, 0.143636, -0.112305);
        $setuphold(negedge GATE, negedge D, 0.181885, -0.144450);
`endif
    endspecify
endmodule
`endcelldefine
