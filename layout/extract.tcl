# Capacitance-only extraction of the drawn ring, flat and device by device as the layout draws
# it (ring_flat.spice). rxlane.netcap merges its parallel devices into the netlist the benches
# simulate, since Magic's own merge keeps the first finger's junction areas.
crashbackups stop
drc off
if {[catch {
    gds read build/layout/ring.gds
    load ring
    flatten ring_flat
    load ring_flat
    cellname delete ring
    cellname rename ring_flat ring
    select top cell

    # ports in the schematic's order; the inner nets keep their labels
    set index 0
    foreach name {ck0 ck90 ck180 ck270 ictl early late early2 late2 prop_gear band3 band2 band1 band0 rst_n \
            vdd vss} {
        findlabel $name
        port make [incr index]
    }
    cd build/layout

    extract do local
    extract no resistance
    extract do aliases
    extract all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0

    ext2spice merge none
    ext2spice -o ring_flat.spice
} problem]} {
    puts stderr "extraction failed: $problem"
    exit 1
}
quit -noprompt
