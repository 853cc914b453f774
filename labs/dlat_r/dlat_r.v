// dlat_r: Verilog model of Lucil's cell, written by `lucil verilog` from the Liberty files.
// A latch (Liberty latch group: enable "GATE", data_in "D", clear "!RESET_B"):
// Q follows D while the enable holds and keeps its value otherwise; while the clear holds, Q is 0.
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
module dlat_r (D, GATE, RESET_B, Q, VPWR, VGND, VPB, VNB);
    input D;
    input GATE;
    input RESET_B;
    output Q;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    reg IQ;
    always @(*) begin
        if (~RESET_B) IQ = 1'b0;
        else if (GATE) IQ = D;
    end
    assign Q = IQ;

    specify
`ifdef LUCIL_FF_N40C_1V95
        (D => Q) = (0.178946, 0.208459);
        (posedge GATE => (Q +: D)) = (0.164708, 0.209815);
        (negedge RESET_B => (Q +: 1'b0)) = (0.158098, 0.158098);
        $setuphold(negedge GATE, posedge D, 0.134684, -0.107015);
        $setuphold(negedge GATE, negedge D, 0.135905, -0.107422);
        $recrem(posedge RESET_B, negedge GATE, 0.145264, -0.118001);
`elsif LUCIL_SS_125C_1V60
        (D => Q) = (0.409102, 0.414456);
        (posedge GATE => (Q +: D)) = (0.363905, 0.435361);
        (negedge RESET_B => (Q +: 1'b0)) = (0.300875, 0.300875);
        $setuphold(negedge GATE, posedge D, 0.331217, -0.257568);
        $setuphold(negedge GATE, negedge D, 0.279134, -0.217285);
        $recrem(posedge RESET_B, negedge GATE, 0.358480, -0.286458);
`else
        (D => Q) = (0.254287, 0.289162);
        (posedge GATE => (Q +: D)) = (0.231116, 0.294865);
        (negedge RESET_B => (Q +: 1'b0)) = (0.213852, 0.213852);
        $setuphold(negedge GATE, posedge D, 0.195719, -0.153402);
        $setuphold(negedge GATE, negedge D, 0.191650, -0.152181);
        $recrem(posedge RESET_B, negedge GATE, 0.213623, -0.172119);
`endif
    endspecify
endmodule
`endcelldefine
