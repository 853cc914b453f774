* Independent bench for crates/char/tests/header_dc.rs, the header at tt_027C_1v80: a fixed deck
* kept as text, not written by the characteriser (crates/char/src/headerdc.rs). It holds the
* header's output VSTARVE at 0.9 V (half the 1.8 V supply) and measures, at the operating point,
* the current out of VSTARVE and the current out of the supply VPWR for five codes:
*   off  every bit at 1.8 V (code 0, every branch off)
*   u    C0_B at 0 V, C1_B and C2_B at 1.8 V (code 1, the unit branch alone)
*   b1   C1_B at 0 V, the others at 1.8 V (code 2, branch 1 alone)
*   b2   C2_B at 0 V, the others at 1.8 V (code 4, branch 2 alone)
*   full every bit at 0 V (code 7, every branch on)
* The bits are active low: a bit at 0 V turns its branch's pfets on.
* The run folder holds header.spice (the RC-extracted header; ports C0_B C1_B C2_B VSTARVE VPWR
* VGND VPB VNB, in that order) and models -> the kit's libs.tech/combined.
.lib models/sky130.lib.spice tt
.include header.spice
.temp 27
.option gmin=1e-15

* one supply for VPWR and VPB of each instance, ground for VGND and VNB
vsoff soff 0 1.8
vsu su 0 1.8
vsb1 sb1 0 1.8
vsb2 sb2 0 1.8
vsfull sfull 0 1.8

* the held outputs
vooff ooff 0 0.9
vou ou 0 0.9
vob1 ob1 0 0.9
vob2 ob2 0 0.9
vofull ofull 0 0.9

* the code bits: hi (1.8 V) and lo (0 V)
vhi hi 0 1.8
xoff hi hi hi ooff soff 0 soff 0 header
xu 0 hi hi ou su 0 su 0 header
xb1 hi 0 hi ob1 sb1 0 sb1 0 header
xb2 hi hi 0 ob2 sb2 0 sb2 0 header
xfull 0 0 0 ofull sfull 0 sfull 0 header

.control
set num_threads=1
op
* the current into each holding source's + node is the current out of VSTARVE
let outoff = i(vooff)
let outu = i(vou)
let outb1 = i(vob1)
let outb2 = i(vob2)
let outfull = i(vofull)
* the current out of each supply (a source's current is positive into its + node)
let supoff = -i(vsoff)
let supu = -i(vsu)
let supb1 = -i(vsb1)
let supb2 = -i(vsb2)
let supfull = -i(vsfull)
print outoff
print outu
print outb1
print outb2
print outfull
print supoff
print supu
print supb1
print supb2
print supfull
.endc
.end
