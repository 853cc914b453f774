# Floorplan of lucil_stress (the dense block of the merged-DRC gate), sourced by pnr.tcl: numbers
# in sites and rows (site 0.46 x 2.38 um), the global placement's target density, and its ports.
# 20 rows of 81 sites: the rows alternate N and FS as initialize_floorplan makes them, and
# tapcell (pnr.tcl) leaves taps at different x in neighbouring rows (as run on the routed DEF:
# the rows' first taps 6.44 and 12.88 um from the left end in turn). The Verilog's cells and
# the taps fill 1413 of the 1620 sites; the placement's target density is above that share.
set core_sites 81           ;# core width 37.26 um
set core_rows 20            ;# core height 47.60 um
set margin_sites 10         ;# 4.60 um from die edge to core, left and right
set margin_rows 2           ;# 4.76 um, bottom and top
set place_density 0.95

# Ports on met3: the inputs a0..a15 and sa on the left edge, the outputs y0..y15, sy, hi and lo on
# the right edge, three met3 tracks apart from the lowest track above the core's bottom.
proc block_place_pins {die_urx die_ury} {
  set pin_right [expr {$die_urx - 0.5}]
  set y0 [expr {0.34 + 0.68 * 8}]
  set k 0
  foreach {left right} {a0 y0 a1 y1 a2 y2 a3 y3 a4 y4 a5 y5 a6 y6 a7 y7 a8 y8 a9 y9 a10 y10 a11 y11 a12 y12 a13 y13 a14 y14 a15 y15 sa sy - hi - lo clk q d qr rn -} {
    set y [expr {$y0 + 3 * 0.68 * $k}]
    if {$left ne "-"} {
      place_pin -pin_name $left -layer met3 -location [list 0.5 $y] -pin_size {1.0 0.3} -force_to_die_boundary
    }
    if {$right ne "-"} {
      place_pin -pin_name $right -layer met3 -location [list $pin_right $y] -pin_size {1.0 0.3} -force_to_die_boundary
    }
    incr k
  }
}
