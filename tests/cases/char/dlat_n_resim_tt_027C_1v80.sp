* dlat_n, one arc (D to Q, both output edges, GATE_N held low, so that the latch is transparent; Q follows D) re-simulated at tt_027C_1v80 for `lucil resim`.
* A fixed deck kept as text for this check; the characteriser's deck generator does not write or read it.
* The point: input transition 0.2 ns (20-80 %, a grid value) and output load 0.01 pF (between
* the grid's 0.005 and 0.015 pF, so the Liberty value is interpolated linearly in load).
* lucil-resim: cell=dlat_n corner=tt_027C_1v80 input_transition_ns=0.2 output_load_pf=0.01 related_pin=D
* The run folder holds dlat_n.spice (the RC-extracted netlist, `lucil extract --rc`, ports
* D GATE_N Q VPWR VGND VPB VNB) and models -> the kit's libs.tech/combined.
.lib models/sky130.lib.spice tt
.include dlat_n.spice
.temp 27

vpwr vpwr 0 1.8
* 0.2 ns from 20 % to 80 % is a full-swing ramp of 0.2 / 0.6 = 0.333333 ns
vd d 0 pwl(0 0 2n 0 2.333333n 1.8 12n 1.8 12.333333n 0)
x1 d 0 q vpwr 0 vpwr 0 dlat_n
cl q 0 10f

.tran 1p 22n
.meas tran slew_in trig v(d) val=0.36 rise=1 targ v(d) val=1.44 rise=1
.meas tran tplh trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1
.meas tran tphl trig v(d) val=0.9 fall=1 targ v(q) val=0.9 fall=1
.end
