# the map of centroid_units.tcl with bit 0 and a bit 3 unit exchanged, one slot off
set placement(units) {
    {D D D D D D}
    {D 3 2 3 0 D}
    {D 3 1 3 2 D}
    {D 2 H 1 3 D}
    {D 3 3 2 3 D}
    {D D D D D D}
}
set centroid(units) centred
