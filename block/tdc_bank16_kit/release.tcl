# ------------------------------------------------------------------
# release.tcl   the kit-cell bank released for the power grid
# ------------------------------------------------------------------
foreach inst [[ord::get_db_block] getInsts] {
    $inst setDoNotTouch false
}
