# Build one cell's views in Magic

set root [file dirname [file dirname [file normalize [info script]]]]
set cell $env(CELL)
puts "build: $cell"

# draw from the cell's procedure file, and stop Magic with an error status on any failure
if {[catch {source [file join $root layout $cell.tcl]} message]} {
    puts "build: $cell failed: $message"
    exit 1
}
select top cell

# write mag, gds and the abstract view from inside the build folders so the cell keeps its name
foreach folder {mag gds lef} {
    file mkdir [file join $root build $folder]
}
cd [file join $root build mag]
save $cell
cd [file join $root build gds]
gds write $cell
cd [file join $root build lef]
lef write $cell
cd $root
puts "build: $cell done"
quit -noprompt
