# Placement shared by the layout scripts, each of which defines um, its own rounding to Magic units

# Place a kit generator with the centre of its bounding box at cx, cy. Magic refuses a new
# instance on an exact copy of another, so each one is made well away from the cell and then
# moved.
proc place {name device cx cy rotation args} {
    box -900um -900um -900um -900um
    magic::gencell sky130::$device $name {*}$args
    if {[instance list exists $name] eq ""} {error "$name was not placed"}
    select cell $name
    if {$rotation != 0} {rotate $rotation}
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$cx - ($x2 - $x1) / 400.0}]] [um [expr {$cy - ($y2 - $y1) / 400.0}]]
    select clear
}
