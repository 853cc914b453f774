// lucil_block: the library block (issue 6, item 7; issue 7, item 7; issue 8, item 7). It places
// every row cell of the registry with the block gate: the logic cells below; the tie cells,
// which OpenROAD's insert_tiecells puts on the constant inputs (1'b0, 1'b1); the taps and the
// fillers, which pnr.tcl adds. The supply and bulk pins (VPWR, VGND, VPB, VNB) are connected
// there too; the starved supply is not one of them.
//   a -> y   a chain that tapers up and down: inv_x1, inv_x2, inv_x4, buf_x2, inv_x4, inv_x2,
//            buf_x2, inv_x1 (six inverters, an even count, so y follows a)
//   hi, lo   constant outputs: an inverter whose input is tied low drives hi, one whose input
//            is tied high drives lo
//   sa -> sy an open chain of the current-starved stages, odd and even in turn: csinv_p1,
//            csinv_p7, csinv_p1, csinv_p7, then inv_x1, which restores the full swing (five
//            inversions, so sy = !sa). Every stage's pfets are fed by the header h0 through
//            the net vstarve, a signal net of its own that nothing else touches.
//   h0       the header, its code pins tied to the stated code of spec/lucil-project.toml
//            ([header] stage_code = 1, active low): C0_B low (branch 0 on), C1_B and C2_B high
//            (branches 1 and 2 off)
//   clk, d -> q, rn -> qr   the latches on the block's clock clk (the SDC's real clock, named
//            and timed as [block_sdc] of the specification): d -> l1 (dlat_n, transparent
//            while clk is low) -> l2 (dlat_p, transparent while clk is high) -> q, a
//            master-slave pair; l1's output also feeds l3 (dlat_r, transparent while clk is
//            high, cleared while rn is low) -> qr. Chosen so that each latch's data pin is the
//            end of a timed path of its own kind: l1's D from an input port under the SDC's input
//            delay; l2's and l3's D from l1, latch to latch, where l1 opens on the falling edge
//            on which l2 and l3 close (the pair's hold race, the tight hold check at ff_n40C_1v95);
//            l3's RESET_B from an input port (recovery and removal against l3's closing edge);
//            and l2's and l3's outputs to ports under the SDC's output delay. No logic between
//            the latches: the hold checks read the latches' own arcs and the routed wire alone.
module lucil_block (a, y, hi, lo, sa, sy, clk, d, rn, q, qr);
  input a, sa, clk, d, rn;
  output y, hi, lo, sy, q, qr;
  wire n1, n2, n3, n4, n5, n6, n7;
  wire m1, m2, m3, m4, vstarve;
  wire l1q;
  inv_x1 u0 (.A(a), .Y(n1));
  inv_x2 u1 (.A(n1), .Y(n2));
  inv_x4 u2 (.A(n2), .Y(n3));
  buf_x2 u3 (.A(n3), .X(n4));
  inv_x4 u4 (.A(n4), .Y(n5));
  inv_x2 u5 (.A(n5), .Y(n6));
  buf_x2 u6 (.A(n6), .X(n7));
  inv_x1 u7 (.A(n7), .Y(y));
  inv_x1 c0 (.A(1'b0), .Y(hi));
  inv_x1 c1 (.A(1'b1), .Y(lo));
  header h0 (.C0_B(1'b0), .C1_B(1'b1), .C2_B(1'b1), .VSTARVE(vstarve));
  csinv_p1 s1 (.A(sa), .Y(m1), .VSTARVE(vstarve));
  csinv_p7 s2 (.A(m1), .Y(m2), .VSTARVE(vstarve));
  csinv_p1 s3 (.A(m2), .Y(m3), .VSTARVE(vstarve));
  csinv_p7 s4 (.A(m3), .Y(m4), .VSTARVE(vstarve));
  inv_x1 r0 (.A(m4), .Y(sy));
  dlat_n l1 (.D(d), .GATE_N(clk), .Q(l1q));
  dlat_p l2 (.D(l1q), .GATE(clk), .Q(q));
  dlat_r l3 (.D(l1q), .GATE(clk), .RESET_B(rn), .Q(qr));
endmodule
