# Capacitance-only extraction of the drawn ring, flat, written twice: device by device as the
# layout draws it (ring_flat.spice) and with parallel devices merged (ring.spice), which the
# benches simulate. The merged netlist has about half the instances and the same wiring.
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
    foreach name {ck0 ck90 ck180 ck270 ictl band3 band2 band1 band0 rst_n vdd vss} {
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
    ext2spice merge aggressive
    ext2spice -o ring.spice
} problem]} {
    puts stderr "extraction failed: $problem"
    exit 1
}
quit -noprompt
