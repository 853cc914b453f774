# Floorplan of lucil_block (the library block), sourced by pnr.tcl: numbers in sites and rows
# (site 0.46 x 2.38 um), the global placement's target density, and its ports.
set core_sites 150          ;# core width 69.00 um
set core_rows 4             ;# core height 9.52 um
set margin_sites 10         ;# 4.60 um from die edge to core, left and right
set margin_rows 2           ;# 4.76 um, bottom and top
set place_density 0.5

# Ports: a on the left edge, y on the right edge, on met3 at the middle row's height; the
# constant outputs hi and lo on the right edge, four met3 tracks above and below y; the starved
# chain's input sa on the left edge and its output sy on the right edge, eight tracks below a
# and y; the latches' inputs on the left edge, d and rn four and eight tracks above a, the
# clock clk four tracks below it; their outputs on the right edge, q eight tracks above y, qr
# twelve below it.
proc block_place_pins {die_urx die_ury} {
  set pin_y [expr {0.34 + 0.68 * round(($die_ury / 2.0 - 0.34) / 0.68)}]
  set pin_right [expr {$die_urx - 0.5}]
  place_pin -pin_name a -layer met3 -location [list 0.5 $pin_y] -pin_size {1.0 0.3} -force_to_die_boundary
  place_pin -pin_name y -layer met3 -location [list $pin_right $pin_y] -pin_size {1.0 0.3} -force_to_die_boundary
  place_pin -pin_name hi -layer met3 -location [list $pin_right [expr {$pin_y + 4 * 0.68}]] -pin_size {1.0 0.3} -force_to_die_boundary
  place_pin -pin_name lo -layer met3 -location [list $pin_right [expr {$pin_y - 4 * 0.68}]] -pin_size {1.0 0.3} -force_to_die_boundary
  place_pin -pin_name sa -layer met3 -location [list 0.5 [expr {$pin_y - 8 * 0.68}]] -pin_size {1.0 0.3} -force_to_die_boundary
  place_pin -pin_name sy -layer met3 -location [list $pin_right [expr {$pin_y - 8 * 0.68}]] -pin_size {1.0 0.3} -force_to_die_boundary
  place_pin -pin_name d -layer met3 -location [list 0.5 [expr {$pin_y + 4 * 0.68}]] -pin_size {1.0 0.3} -force_to_die_boundary
  place_pin -pin_name rn -layer met3 -location [list 0.5 [expr {$pin_y + 8 * 0.68}]] -pin_size {1.0 0.3} -force_to_die_boundary
  place_pin -pin_name clk -layer met3 -location [list 0.5 [expr {$pin_y - 4 * 0.68}]] -pin_size {1.0 0.3} -force_to_die_boundary
  place_pin -pin_name q -layer met3 -location [list $pin_right [expr {$pin_y + 8 * 0.68}]] -pin_size {1.0 0.3} -force_to_die_boundary
  place_pin -pin_name qr -layer met3 -location [list $pin_right [expr {$pin_y - 12 * 0.68}]] -pin_size {1.0 0.3} -force_to_die_boundary
}
