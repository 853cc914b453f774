* Independent bench for crates/char/tests/independent.rs at ss_125C_1v60: a fixed deck kept as text, not
* written by the characteriser's deck generator, with its own stimulus, windows and .meas lines.
* It measures the current-starved stages csinv_p1 (prefix a) and csinv_p7 (prefix b), each fed by an
* instance of the header of its own with its code pins at [header] stage_code = 1 (C0_B at 0 V, C1_B
* and C2_B at the supply): at a Liberty grid point (x1: 0.05 ns, 5 fF), at the point of the functional
* check and of the kit comparison (x2: 0.1 ns, 5 fF), at the FO4 point (x4: 0.1 ns, four times the
* stage's own mean input capacitance as x2 measures it, set after a first transient run); the
* leakage and the settled levels at the operating point (input low and high); the capacitance of
* VSTARVE (ramped 0.1 ns, the stage's input at the supply) and of each code pin of the header (ramped
* 0.1 ns, the other code pins at code 1, the header's VSTARVE held at the supply).
* Each edge has 20 ns to settle (a starved output rises slowly): input up at 1 ns, down at 21 ns.
* The run folder holds csinv_p1.spice, csinv_p7.spice and header.spice (RC-extracted, `lucil extract
* --rc`; ports A Y VSTARVE VPWR VGND VPB VNB and C0_B C1_B C2_B VSTARVE VPWR VGND VPB VNB) and
* models -> the kit's libs.tech/combined.
.lib models/sky130.lib.spice ss
.include csinv_p1.spice
.include csinv_p7.spice
.include header.spice
.temp 125
.option gmin=1e-15

* a1: csinv_p1, input transition 0.05 ns (full ramp 0.083333 ns), load 5f
vpa1 pa1 0 1.6
vaa1 aa1 0 pwl(0 0 1n 0 1.083333n 1.6 21n 1.6 21.083333n 0)
xha1 0 pa1 pa1 vsa1 pa1 0 pa1 0 header
xa1 aa1 ya1 vsa1 pa1 0 pa1 0 csinv_p1
ca1 ya1 0 5f
* a2: csinv_p1, input transition 0.1 ns (full ramp 0.166667 ns), load 5f
vpa2 pa2 0 1.6
vaa2 aa2 0 pwl(0 0 1n 0 1.166667n 1.6 21n 1.6 21.166667n 0)
xha2 0 pa2 pa2 vsa2 pa2 0 pa2 0 header
xa2 aa2 ya2 vsa2 pa2 0 pa2 0 csinv_p1
ca2 ya2 0 5f
* a4: csinv_p1, input transition 0.1 ns (full ramp 0.166667 ns), load 8f (replaced before the second run)
vpa4 pa4 0 1.6
vaa4 aa4 0 pwl(0 0 1n 0 1.166667n 1.6 21n 1.6 21.166667n 0)
xha4 0 pa4 pa4 vsa4 pa4 0 pa4 0 header
xa4 aa4 ya4 vsa4 pa4 0 pa4 0 csinv_p1
ca4 ya4 0 8f
* al0: csinv_p1 at the operating point, input held low
vpal0 pal0 0 1.6
xhal0 0 pal0 pal0 vsal0 pal0 0 pal0 0 header
xal0 0 yal0 vsal0 pal0 0 pal0 0 csinv_p1
* al1: csinv_p1 at the operating point, input held high
vpal1 pal1 0 1.6
xhal1 0 pal1 pal1 vsal1 pal1 0 pal1 0 header
xal1 pal1 yal1 vsal1 pal1 0 pal1 0 csinv_p1
* av: csinv_p1's VSTARVE ramped, A at the supply, Y on 5f
vpav pav 0 1.6
vvsav vsav 0 pwl(0 0 1n 0 1.166667n 1.6 21n 1.6 21.166667n 0)
xav pav yav vsav pav 0 pav 0 csinv_p1
cav yav 0 5f
* b1: csinv_p7, input transition 0.05 ns (full ramp 0.083333 ns), load 5f
vpb1 pb1 0 1.6
vab1 ab1 0 pwl(0 0 1n 0 1.083333n 1.6 21n 1.6 21.083333n 0)
xhb1 0 pb1 pb1 vsb1 pb1 0 pb1 0 header
xb1 ab1 yb1 vsb1 pb1 0 pb1 0 csinv_p7
cb1 yb1 0 5f
* b2: csinv_p7, input transition 0.1 ns (full ramp 0.166667 ns), load 5f
vpb2 pb2 0 1.6
vab2 ab2 0 pwl(0 0 1n 0 1.166667n 1.6 21n 1.6 21.166667n 0)
xhb2 0 pb2 pb2 vsb2 pb2 0 pb2 0 header
xb2 ab2 yb2 vsb2 pb2 0 pb2 0 csinv_p7
cb2 yb2 0 5f
* b4: csinv_p7, input transition 0.1 ns (full ramp 0.166667 ns), load 8f (replaced before the second run)
vpb4 pb4 0 1.6
vab4 ab4 0 pwl(0 0 1n 0 1.166667n 1.6 21n 1.6 21.166667n 0)
xhb4 0 pb4 pb4 vsb4 pb4 0 pb4 0 header
xb4 ab4 yb4 vsb4 pb4 0 pb4 0 csinv_p7
cb4 yb4 0 8f
* bl0: csinv_p7 at the operating point, input held low
vpbl0 pbl0 0 1.6
xhbl0 0 pbl0 pbl0 vsbl0 pbl0 0 pbl0 0 header
xbl0 0 ybl0 vsbl0 pbl0 0 pbl0 0 csinv_p7
* bl1: csinv_p7 at the operating point, input held high
vpbl1 pbl1 0 1.6
xhbl1 0 pbl1 pbl1 vsbl1 pbl1 0 pbl1 0 header
xbl1 pbl1 ybl1 vsbl1 pbl1 0 pbl1 0 csinv_p7
* bv: csinv_p7's VSTARVE ramped, A at the supply, Y on 5f
vpbv pbv 0 1.6
vvsbv vsbv 0 pwl(0 0 1n 0 1.166667n 1.6 21n 1.6 21.166667n 0)
xbv pbv ybv vsbv pbv 0 pbv 0 csinv_p7
cbv ybv 0 5f
* h0: the header's C0_B ramped, the other code pins at code 1, VSTARVE held at the supply
vph0 ph0 0 1.6
vch0 ch0 0 pwl(0 0 1n 0 1.166667n 1.6 21n 1.6 21.166667n 0)
voh0 oh0 0 1.6
xh0 ch0 ph0 ph0 oh0 ph0 0 ph0 0 header
* h1: the header's C1_B ramped, the other code pins at code 1, VSTARVE held at the supply
vph1 ph1 0 1.6
vch1 ch1 0 pwl(0 0 1n 0 1.166667n 1.6 21n 1.6 21.166667n 0)
voh1 oh1 0 1.6
xh1 0 ch1 ph1 oh1 ph1 0 ph1 0 header
* h2: the header's C2_B ramped, the other code pins at code 1, VSTARVE held at the supply
vph2 ph2 0 1.6
vch2 ch2 0 pwl(0 0 1n 0 1.166667n 1.6 21n 1.6 21.166667n 0)
voh2 oh2 0 1.6
xh2 0 ph2 ch2 oh2 ph2 0 ph2 0 header

.control
set num_threads=1
op
let leakal0 = -i(vpal0)*1.6
print leakal0
let leakal1 = -i(vpal1)*1.6
print leakal1
let dhia = 1.6 - v(yal0)
print dhia
let yloa = v(yal1)
print yloa
let dvshia = 1.6 - v(vsal0)
print dvshia
let dvsloa = 1.6 - v(vsal1)
print dvsloa
let leakbl0 = -i(vpbl0)*1.6
print leakbl0
let leakbl1 = -i(vpbl1)*1.6
print leakbl1
let dhib = 1.6 - v(ybl0)
print dhib
let ylob = v(ybl1)
print ylob
let dvshib = 1.6 - v(vsbl0)
print dvshib
let dvslob = 1.6 - v(vsbl1)
print dvslob
tran 1p 41n 0 1p
meas tran tphla1 trig v(aa1) val=0.8 rise=1 targ v(ya1) val=0.8 fall=1
meas tran tplha1 trig v(aa1) val=0.8 fall=1 targ v(ya1) val=0.8 rise=1
meas tran trfa1 trig v(ya1) val=1.28 fall=1 targ v(ya1) val=0.32 fall=1
meas tran trra1 trig v(ya1) val=0.32 rise=1 targ v(ya1) val=1.28 rise=1
meas tran qpfa1 integ i(vpa1) from=1n to=21n
meas tran qpra1 integ i(vpa1) from=21n to=41n
meas tran qara1 integ i(vaa1) from=1n to=21n
meas tran qafa1 integ i(vaa1) from=21n to=41n
meas tran yhia1 find v(ya1) at=0.9n
meas tran yloa1 find v(ya1) at=20.9n
meas tran yenda1 find v(ya1) at=40.9n
meas tran tphla2 trig v(aa2) val=0.8 rise=1 targ v(ya2) val=0.8 fall=1
meas tran tplha2 trig v(aa2) val=0.8 fall=1 targ v(ya2) val=0.8 rise=1
meas tran trfa2 trig v(ya2) val=1.28 fall=1 targ v(ya2) val=0.32 fall=1
meas tran trra2 trig v(ya2) val=0.32 rise=1 targ v(ya2) val=1.28 rise=1
meas tran qpfa2 integ i(vpa2) from=1n to=21n
meas tran qpra2 integ i(vpa2) from=21n to=41n
meas tran qara2 integ i(vaa2) from=1n to=21n
meas tran qafa2 integ i(vaa2) from=21n to=41n
meas tran yhia2 find v(ya2) at=0.9n
meas tran yloa2 find v(ya2) at=20.9n
meas tran yenda2 find v(ya2) at=40.9n
meas tran qvra integ i(vvsav) from=1n to=21n
meas tran qvfa integ i(vvsav) from=21n to=41n
meas tran tphlb1 trig v(ab1) val=0.8 rise=1 targ v(yb1) val=0.8 fall=1
meas tran tplhb1 trig v(ab1) val=0.8 fall=1 targ v(yb1) val=0.8 rise=1
meas tran trfb1 trig v(yb1) val=1.28 fall=1 targ v(yb1) val=0.32 fall=1
meas tran trrb1 trig v(yb1) val=0.32 rise=1 targ v(yb1) val=1.28 rise=1
meas tran qpfb1 integ i(vpb1) from=1n to=21n
meas tran qprb1 integ i(vpb1) from=21n to=41n
meas tran qarb1 integ i(vab1) from=1n to=21n
meas tran qafb1 integ i(vab1) from=21n to=41n
meas tran yhib1 find v(yb1) at=0.9n
meas tran ylob1 find v(yb1) at=20.9n
meas tran yendb1 find v(yb1) at=40.9n
meas tran tphlb2 trig v(ab2) val=0.8 rise=1 targ v(yb2) val=0.8 fall=1
meas tran tplhb2 trig v(ab2) val=0.8 fall=1 targ v(yb2) val=0.8 rise=1
meas tran trfb2 trig v(yb2) val=1.28 fall=1 targ v(yb2) val=0.32 fall=1
meas tran trrb2 trig v(yb2) val=0.32 rise=1 targ v(yb2) val=1.28 rise=1
meas tran qpfb2 integ i(vpb2) from=1n to=21n
meas tran qprb2 integ i(vpb2) from=21n to=41n
meas tran qarb2 integ i(vab2) from=1n to=21n
meas tran qafb2 integ i(vab2) from=21n to=41n
meas tran yhib2 find v(yb2) at=0.9n
meas tran ylob2 find v(yb2) at=20.9n
meas tran yendb2 find v(yb2) at=40.9n
meas tran qvrb integ i(vvsbv) from=1n to=21n
meas tran qvfb integ i(vvsbv) from=21n to=41n
meas tran qhr0 integ i(vch0) from=1n to=21n
meas tran qhf0 integ i(vch0) from=21n to=41n
meas tran qhr1 integ i(vch1) from=1n to=21n
meas tran qhf1 integ i(vch1) from=21n to=41n
meas tran qhr2 integ i(vch2) from=1n to=21n
meas tran qhf2 integ i(vch2) from=21n to=41n
* FO4: four times the mean of x2's rising (-qar / V) and falling (qaf / V) input capacitance
let cla4 = 4*(qafa2 - qara2)/(2*1.6)
print cla4
alter ca4 = cla4
let clb4 = 4*(qafb2 - qarb2)/(2*1.6)
print clb4
alter cb4 = clb4
tran 1p 41n 0 1p
meas tran tphla4 trig v(aa4) val=0.8 rise=1 targ v(ya4) val=0.8 fall=1
meas tran tplha4 trig v(aa4) val=0.8 fall=1 targ v(ya4) val=0.8 rise=1
meas tran tphlb4 trig v(ab4) val=0.8 rise=1 targ v(yb4) val=0.8 fall=1
meas tran tplhb4 trig v(ab4) val=0.8 fall=1 targ v(yb4) val=0.8 rise=1
.endc
.end
