# Magic extraction of one flattened block, run in its folder: magic ... extract.tcl CELL
crashbackups stop
drc off
set cell [lindex $argv end]

if {[catch {
    gds read flat.gds
    load $cell
    select top cell
    expand

    extract do local
    extract no resistance
    extract all

    # fingers stay apart here and are merged afterwards, because Magic's own merge
    # keeps the junction areas of the first finger only
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o fingers.spice
} problem]} {
    puts "Error: $problem"
    quit -noprompt
}
puts "EXTRACTED $cell"
quit -noprompt
