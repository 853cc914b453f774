# Lucil sign-off: Magic extraction of one top cell of a GDS file to a SPICE netlist.
# Run by `lucil extract` and `lucil lvs` as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl
# with LUCIL_GDS, LUCIL_TOP, LUCIL_RESULT, LUCIL_DIR (output folder), LUCIL_MODE (sim: parasitic
# capacitance to every node, cthresh 0, flat; lvs: devices only, flat; lvs_cells: devices only,
# each subcell with devices written as a .subckt of its own and instantiated by the top, for the
# LVS of a block made of cells) and LUCIL_PORTS (the interface's port names in order,
# space-separated, or empty to keep Magic's order).
# The port order is set by name before extraction: a one-line .subckt of the interface is written
# and read with `readspice`, which numbers Magic's ports to match it. The resulting ports are
# listed as PORT index name lines; the netlist is LUCIL_DIR/TOP.spice.
source [file join [file dirname [info script]] common.tcl]
lucil_finish {
    set top [lucil_env LUCIL_TOP]
    set dir [lucil_env LUCIL_DIR]
    set mode [lucil_env LUCIL_MODE]
    set ports {}
    if {[info exists ::env(LUCIL_PORTS)]} { set ports $::env(LUCIL_PORTS) }
    lucil_read_gds [lucil_env LUCIL_GDS] $top
    box 0 0 0 0
    if {[llength $ports] > 0} {
        set f [open [file join $dir $top.ports.spice] w]
        puts $f "* port order of $top for Magic's readspice, written by flow/magic/extract.tcl"
        puts $f ".subckt $top $ports"
        puts $f ".ends"
        close $f
        readspice [file join $dir $top.ports.spice]
    }
    set p [port first]
    while {$p ne "" && $p >= 0} {
        lucil_put PORT $p [port $p name]
        set n [port $p next]
        if {$n eq "" || $n <= $p} { break }
        set p $n
    }
    extract do local
    extract all
    ext2spice format ngspice
    ext2spice scale off
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice global off
    ext2spice renumber off
    switch -- $mode {
        sim {
            ext2spice cthresh 0
            ext2spice rthresh 0
        }
        lvs {
            ext2spice lvs
            ext2spice hierarchy off
            ext2spice subcircuit top on
        }
        lvs_cells {
            ext2spice lvs
            ext2spice hierarchy on
            ext2spice subcircuit top on
        }
        default { error "LUCIL_MODE must be sim, lvs or lvs_cells, not $mode" }
    }
    ext2spice -o [file join $dir $top.spice]
    lucil_put NETLIST [file join $dir $top.spice]
}
