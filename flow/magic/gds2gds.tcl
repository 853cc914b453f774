# Lucil sign-off: read a GDS file into Magic and write the top cell out again as GDS, so that a
# GDS and a .mag of the same cell can be compared after passing through Magic alike.
# Run with LUCIL_GDS, LUCIL_TOP, LUCIL_GDS_OUT and LUCIL_RESULT set.
source [file join [file dirname [info script]] common.tcl]
lucil_finish {
    set top [lucil_env LUCIL_TOP]
    lucil_read_gds [lucil_env LUCIL_GDS] $top
    gds write [lucil_env LUCIL_GDS_OUT]
    lucil_put GDS [lucil_env LUCIL_GDS_OUT]
}
