* csinv_p7, one arc (A to Y, both output edges) re-simulated at tt_027C_1v80 for `lucil resim`, its VSTARVE fed
* by the header at [header] stage_code = 1 (spec/lucil-project.toml): C0_B at 0 V (the unit branch
* on), C1_B and C2_B at the supply (off).
* A fixed deck kept as text for this check; the characteriser's deck generator does not write or read it.
* The point: input transition 0.2 ns (20-80 %, a grid value) and output load 0.01 pF (between
* the grid's 0.005 and 0.015 pF, so the Liberty value is interpolated linearly in load).
* lucil-resim: cell=csinv_p7 corner=tt_027C_1v80 input_transition_ns=0.2 output_load_pf=0.01
* The run folder holds csinv_p7.spice and header.spice (the RC-extracted netlists, `lucil extract
* --rc`; ports A Y VSTARVE VPWR VGND VPB VNB and C0_B C1_B C2_B VSTARVE VPWR VGND VPB VNB) and
* models -> the kit's libs.tech/combined. The starved output rises slowly (the header's unit
* branch feeds it): each edge has 20 ns to settle.
.lib models/sky130.lib.spice tt
.include csinv_p7.spice
.include header.spice
.temp 27

vpwr vpwr 0 1.8
* 0.2 ns from 20 % to 80 % is a full-swing ramp of 0.2 / 0.6 = 0.333333 ns
va a 0 pwl(0 0 2n 0 2.333333n 1.8 22n 1.8 22.333333n 0)
xh 0 vpwr vpwr vs vpwr 0 vpwr 0 header
x1 a y vs vpwr 0 vpwr 0 csinv_p7
cl y 0 10f

.tran 1p 42n
.meas tran slew_in trig v(a) val=0.36 rise=1 targ v(a) val=1.44 rise=1
.meas tran tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran tplh trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.end
