// header: Verilog model of Lucil's binary-weighted header, written by hand for the lab (the
// header has no Liberty function from which `lucil verilog` could write one).
// What a digital simulator can say of the header, and all that this model says:
//   - VSTARVE is driven to 1 while any code bit is 0 (active low: a bit at 0 turns its branch
//     of pfets on, from VPWR to VSTARVE);
//   - VSTARVE is high impedance (z) while every bit is 1 (code 0: every branch is off);
//   - x on VSTARVE while no bit is 0 and some bit is x or z.
// What it cannot say: how much current the header gives at each code (1, 2 or 4 units per
// branch, spec/lucil-project.toml [header]), the voltage of VSTARVE under a stage's load, or the
// delay of a stage fed by it. Those are analogue figures: the lab's DC test measures the current
// against the code with ngspice on the extracted netlist (`lucil char header-dc`).
// Port order is the cell's interface order: the code bits (least significant first), the
// output VSTARVE, VPWR, VGND, VPB, VNB.
`timescale 1ns / 1fs
`celldefine
module header (C0_B, C1_B, C2_B, VSTARVE, VPWR, VGND, VPB, VNB);
    input C0_B;
    input C1_B;
    input C2_B;
    output VSTARVE;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    wire any_on = (C0_B === 1'b0) || (C1_B === 1'b0) || (C2_B === 1'b0);
    wire all_off = (C0_B === 1'b1) && (C1_B === 1'b1) && (C2_B === 1'b1);
    assign VSTARVE = any_on ? 1'b1 : (all_off ? 1'bz : 1'bx);
endmodule
`endcelldefine
