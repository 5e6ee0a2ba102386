# LEF abstract of the drawn macro
set cell tia
set source build/gds/$cell.gds
set target build/lef/$cell

# Stop on a missing drawing, which Magic would read as an empty cell
if {![file exists $source]} {
    puts stderr "lef: $source is missing, run make layout first"
    exit 1
}

# Read the drawing as it is, without Magic's own fill of generated layers
gds readonly true
gds read $source
load $cell
select top cell

# Turn the port labels into pins and hide the inside under obstructions
port makeall
lef write $target -hide

# Stop on an abstract without the macro's pins
if {![file exists $target.lef]} {
    puts stderr "lef: Magic wrote no $target.lef"
    exit 1
}
set file [open $target.lef]
set text [read $file]
close $file
foreach pin {in out en vdd vss} {
    if {![regexp "\\n *PIN $pin\\n" $text]} {
        puts stderr "lef: $target.lef has no pin $pin"
        exit 1
    }
}
puts "lef: wrote $target.lef"
quit -noprompt
