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
        (D => Q) = (0.178861, 0.208595);
        (posedge GATE => (Q +: D)) = (0.164684, 0.209287);
        (negedge RESET_B => (Q +: 1'b0)) = (0.158592, 0.158592);
        $setuphold(negedge GATE, posedge D, 0.135010, -0.107096);
        $setuphold(negedge GATE, negedge D, 0.135010, -0.106527);
        $recrem(posedge RESET_B, negedge GATE, 0.145264, -0.117920);
`elsif LUCIL_SS_125C_1V60
        (D => Q) = (0.408987, 0.414539);
        (posedge GATE => (Q +: D)) = (0.364056, 0.435471);
        (negedge RESET_B => (Q +: 1'b0)) = (0.301189, 0.301189);
        $setuphold(negedge GATE, posedge D, 0.331543, -0.257487);
        $setuphold(negedge GATE, negedge D, 0.278564, -0.216756);
        $recrem(posedge RESET_B, negedge GATE, 0.359172, -0.287109);
`else
        (D => Q) = (0.254173, 0.289157);
        (posedge GATE => (Q +: D)) = (0.231175, 0.295720);
        (negedge RESET_B => (Q +: 1'b0)) = (0.214051, 0.214051);
        $setuphold(negedge GATE, posedge D, 0.195964, -0.153524);
        $setuphold(negedge GATE, negedge D, 0.190837, -0.151245);
        $recrem(posedge RESET_B, negedge GATE, 0.213338, -0.171753);
`endif
    endspecify
endmodule
`endcelldefine
