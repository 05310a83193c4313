if {[catch {
    # LAYOUT
    # The playbacks of the three uses extract the same cells side by side. With file locking on, a
    # second Magic opens a layout that the first holds read-only and names no cell, so it is off.
    locking disable
    if {![file readable "@LAYOUT@"]} {
        error "no layout @LAYOUT@"
    }
    load "@LAYOUT@"
    if {[cellname list self] ne "@CELL@"} {
        error "loaded [cellname list self], not @CELL@"
    }
    select top cell

    # EXTRACTION, C ONLY
    extract style ngspice()
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all

    # NETLIST
    # The combined models set .option scale=1.0u themselves, so sizes stay in
    # microns without a scale card of our own.
    ext2spice format ngspice
    ext2spice scale off
    ext2spice hierarchy on
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice extresist off
    ext2spice rthresh infinite
    ext2spice cthresh 0
    ext2spice -o "@NETLIST@"

    puts stdout "jetlvf: extracted @CELL@ technology [tech name] [lindex [tech version] 0] [tech filename]"
} message]} {
    puts stderr "jetlvf: extraction of @CELL@ failed: $message"
    exit 3
}
quit -noprompt
