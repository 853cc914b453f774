# Corners of the block's timing and their RC corners (the Lucil specification, section 5;
# lucil-spec.toml, [[corner]] rc_corner). One line a corner: name, RC corner.
# The RC corner names the kit's OpenRCX rule file
# $PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.<rc>.calibre, from which
# pnr.tcl extracts one SPEF a RC corner; sta.tcl reads lucil_<name>.lib with that SPEF.
set block_corners {
  {tt_027C_1v80 nom}
  {ss_125C_1v60 max}
}
proc block_rc_rules {rc} {
  return "$::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre"
}
