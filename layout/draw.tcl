# Give every edge in nm. Magic rescales its internal grid when it reads a
# cell written at another scale, so internal units are never used here.
proc rect {layer x0 y0 x1 y1} {
    floorplan::on_grid $layer [list $x0 $y0 $x1 $y1]
    box ${x0}nm ${y0}nm ${x1}nm ${y1}nm
    paint $layer
}
