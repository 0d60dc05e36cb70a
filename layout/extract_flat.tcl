# ============================================================================
# extract_flat.tcl        flat capacitance extraction of the five cells
# ============================================================================
# Run in a folder that holds the cells' GDS; writes CELL.flat.spice there with
# every capacitance kept, for layout/channel_wiring.py.

drc off
foreach cell {ctia_limiter ctia_amp ctia_bank ctia_buffer ctia_bias} {
    gds read $cell.gds
    load $cell
    flatten flat_$cell
    load flat_$cell
    select top cell
    expand
    extract do local
    extract no resistance
    extract do aliases
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract all
    ext2spice -o $cell.flat.spice
}
quit -noprompt
