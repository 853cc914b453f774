// csinv_p1: Verilog model of Lucil's cell, in the form that `lucil verilog` writes from the
// Liberty files but with no specify block: it was written before the stage had Liberty files,
// so it holds no path delays. `make char-update` (flow/char.mk, CHAR_MODEL) rewrites this file
// from the stage's Liberty files. The output follows Y = !A while the header feeds VSTARVE; a
// digital simulator carries no current, so the model cannot show how the header's code slows
// the stage.
// Port order is the cell's interface order: input, output, VSTARVE (the starved supply, fed by
// the header's output), VPWR, VGND, VPB, VNB.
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
endmodule
`endcelldefine
