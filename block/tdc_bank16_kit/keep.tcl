# ------------------------------------------------------------------
# keep.tcl   the kit-cell bank kept whole through the floorplan
# ------------------------------------------------------------------
# The floorplan's dead-logic pass takes three of the four drivers of each
# bitline for dead, so every instance is kept until release.tcl lets the
# power grid connect them.
foreach inst [[ord::get_db_block] getInsts] {
    $inst setDoNotTouch true
}
