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

set terminals(units) {0 {vbd bit0 vss} 1 {vbd bit1 vss} 2 {vbd bit2 vss} 3 {vbd bit3 vss} H {vbd bit_half vss} D {vss vss vss}}
