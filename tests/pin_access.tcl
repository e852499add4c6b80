proc input {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "pin_access.tcl: the environment variable $name is not set"
    }
    return $::env($name)
}

proc signal_pins {master} {
    set pins {}
    foreach term [$master getMTerms] {
        if {[$term getSigType] eq "SIGNAL"} {
            lappend pins [$term getName]
        }
    }
    return $pins
}

proc count_of {counts key} {
    if {[dict exists $counts $key]} {
        return [dict get $counts $key]
    }
    return 0
}

proc access_point_counts {block} {
    set counts [dict create]
    foreach point [$block getAccessPoints] {
        set pin [$point getMPin]
        if {$pin ne "NULL"} {
            dict incr counts $pin
        }
    }
    return $counts
}

set site_name wevolt_site
set orientations {R0 MX MY R180}

set technology_lef [input PDK_ROOT]/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set library_lef [input PIN_ACCESS_LEF]
set cells [input PIN_ACCESS_CELLS]
set horizontal_pitch [input PIN_ACCESS_HORIZONTAL_PITCH]
set horizontal_offset [input PIN_ACCESS_HORIZONTAL_OFFSET]
set vertical_pitch [input PIN_ACCESS_VERTICAL_PITCH]
set vertical_offset [input PIN_ACCESS_VERTICAL_OFFSET]

foreach path [list $technology_lef $library_lef] {
    if {![file readable $path]} {
        error "pin_access.tcl: cannot read $path"
    }
}

# technology and library
read_lef $technology_lef
read_lef -library $library_lef
set db [ord::get_db]
set libraries [$db getLibs]
if {[llength $libraries] != 1} {
    error "pin_access.tcl: expected one library from $library_lef, got [llength $libraries]"
}
set library [lindex $libraries 0]
set site [$library findSite $site_name]
if {$site eq "NULL"} {
    error "pin_access.tcl: $library_lef has no site $site_name"
}
set site_width [$site getWidth]
set row_height [$site getHeight]

set masters [dict create]
foreach cell $cells {
    if {[dict exists $masters $cell]} {
        error "pin_access.tcl: $cell is given twice"
    }
    set master [$library findMaster $cell]
    if {$master eq "NULL"} {
        error "pin_access.tcl: $library_lef has no cell $cell"
    }
    if {[$master getHeight] != $row_height || [$master getWidth] % $site_width} {
        error "pin_access.tcl: $cell is not a whole number of $site_name sites"
    }
    dict set masters $cell $master
}

# Every signal pin gets a net of its own with no top-level port: an unplaced
# port sends the detailed router's handling of ports above the top routing
# layer into a segmentation fault.
set netlist [open pin_access.v w]
puts $netlist "module pin_access_top ();"
foreach cell $cells {
    set pins [signal_pins [dict get $masters $cell]]
    foreach orientation $orientations {
        set instance u_${cell}_$orientation
        set connections {}
        foreach pin $pins {
            puts $netlist "  wire ${instance}_$pin;"
            lappend connections ".$pin\(${instance}_$pin\)"
        }
        puts $netlist "  $cell $instance ([join $connections {, }]);"
    }
}
puts $netlist "endmodule"
close $netlist
read_verilog pin_access.v
link_design pin_access_top

# supplies on special nets
foreach {supply kind} {VDD -power VDDH -power VSS -ground} {
    add_global_connection -net $supply -pin_pattern "^$supply\$" $kind
}
global_connect

# two rows sharing the middle rail
set width_sites 0
dict for {cell master} $masters {
    incr width_sites [expr {2 * [$master getWidth] / $site_width}]
}
set units [[$db getTech] getDbUnitsPerMicron]
set die [list 0 0 [expr {double($width_sites * $site_width) / $units}] [expr {2.0 * $row_height / $units}]]
initialize_floorplan -site $site_name -die_area $die -core_area $die

set block [ord::get_db_block]
set row_y [dict create]
foreach row [$block getRows] {
    dict set row_y [$row getOrient] [lindex [$row getOrigin] 1]
}
if {[lsort [dict keys $row_y]] ne {MX R0}} {
    error "pin_access.tcl: expected one R0 row and one flipped MX row, got [dict keys $row_y]"
}

# each cell in four orientations, abutted in both rows
set x 0
dict for {cell master} $masters {
    foreach pair {{R0 MX} {MY R180}} {
        lassign $pair upright flipped
        foreach {orientation row} [list $upright R0 $flipped MX] {
            place_inst -name u_${cell}_$orientation \
                -location [list [expr {double($x) / $units}] [expr {double([dict get $row_y $row]) / $units}]] \
                -orientation $orientation -status FIRM
        }
        set x [expr {$x + [$master getWidth]}]
    }
}

# routing tracks
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_pitch $vertical_pitch -x_offset $vertical_offset \
        -y_pitch $horizontal_pitch -y_offset $horizontal_offset
}
set_routing_layers -signal Metal2-Metal5

pin_access

# OpenROAD's Tcl interface gives an instance's access points only as an
# opaque map, so each pin access group is counted by clearing it from its
# master and seeing how many access points go.
set group_counts [dict create]
dict for {cell master} $masters {
    set groups {}
    foreach orientation $orientations {
        set group [[$block findInst u_${cell}_$orientation] getPinAccessIdx]
        if {$group < 0} {
            error "pin_access.tcl: pin access did not reach u_${cell}_$orientation"
        }
        lappend groups $group
    }
    set before [access_point_counts $block]
    foreach group [lsort -integer -unique $groups] {
        $master clearPinAccess $group
        set after [access_point_counts $block]
        foreach pin [signal_pins $master] {
            set count 0
            foreach shape [[$master findMTerm $pin] getMPins] {
                incr count [expr {[count_of $before $shape] - [count_of $after $shape]}]
            }
            dict set group_counts $cell $group $pin $count
        }
        set before $after
    }
}

# report
dict for {cell master} $masters {
    puts [join [list cell $cell {*}[signal_pins $master]]]
}
dict for {cell master} $masters {
    foreach orientation $orientations {
        set instance u_${cell}_$orientation
        set group [[$block findInst $instance] getPinAccessIdx]
        foreach pin [signal_pins $master] {
            puts "access $instance $pin [dict get $group_counts $cell $group $pin]"
        }
    }
}
puts "end"
