# LEF abstract of the drawn macro
set cell tia
set source build/gds/$cell.gds
set target build/lef/$cell

# Read the drawing as it is, without Magic's own fill of generated layers
gds readonly true
gds read $source
load $cell
select top cell

# Turn the port labels into pins and hide the inside under obstructions
port makeall
lef write $target -hide
puts "lef: wrote $target.lef"
quit -noprompt
