# Picture of a routed run, about 500 pixels wide: cells, pins and every routing layer, no power grid.
# bench/flow.py --image sets FLOW_ODB and FLOW_PNG.
read_db $::env(FLOW_ODB)
proc draw {} {
    set block [ord::get_db_block]
    set width [ord::dbu_to_microns [[$block getDieArea] dx]]
    gui::fit
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Misc/Scale bar" visible true
    save_image -resolution [expr {$width / 500.0}] $::env(FLOW_PNG)
}
gui::show draw false
exit
