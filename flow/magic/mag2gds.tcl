# Lucil sign-off: turn a Magic .mag cell (and the .mag files of its subcells, looked up in the
# same folder) into GDS. Run by `lucil signoff mag2gds MAG TOP --out DIR` as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc mag2gds.tcl
# with LUCIL_MAG, LUCIL_TOP, LUCIL_GDS_OUT and LUCIL_RESULT set. The caller then reads the GDS
# back and checks that it holds TOP with shapes.
source [file join [file dirname [info script]] common.tcl]
lucil_finish {
    set top [lucil_env LUCIL_TOP]
    lucil_load_mag [lucil_env LUCIL_MAG] $top
    gds write [lucil_env LUCIL_GDS_OUT]
    lucil_put GDS [lucil_env LUCIL_GDS_OUT]
}
