crashbackups stop
drc off
gds readonly true
gds read $::env(USHER_GDS)
foreach cell $::env(USHER_CELLS) {
    if {[cellname list exists $cell] eq 0} {
        puts "USHER-ERROR cell $cell is not in $::env(USHER_GDS)"
        quit -noprompt
    }
    load $cell
    select top cell
    expand
    extract path $::env(USHER_OUT)
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $::env(USHER_OUT)/$cell.raw.spice
    puts "USHER-DONE $cell"
}
quit -noprompt
