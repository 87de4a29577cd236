# sourced by openroad from the run folder's run.tcl, which sets platform, lefs, def, layers and threads

read_lef [file join $platform lef sg13g2_tech.lef]
read_lef [file join $platform lef sg13g2_stdcell.lef]
foreach lef $lefs {
    read_lef $lef
}
read_def $def

source [file join $platform make_tracks.tcl]
set_routing_layers -signal [join $layers -]
set_thread_count $threads

# a pin with no access point at all stops pin_access after every such pin is reported
if {[catch {pin_access} message]} {
    puts "access stopped: $message"
    exit 1
}

# each placement has a master of its own, so an access point's master names its placement
set block [ord::get_db_block]
set found [dict create]
foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin eq "NULL"} continue
    set mterm [$mpin getMTerm]
    dict incr found "[[$mterm getMaster] getName] [$mterm getName]"
}

set count 0
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        if {[$mterm getSigType] in {POWER GROUND}} continue
        set key "$master [$mterm getName]"
        set points [expr {[dict exists $found $key] ? [dict get $found $key] : 0}]
        puts "access pin [$inst getName] [$mterm getName] $points [llength [$iterm getPrefAccessPoints]]"
    }
    incr count
}
puts "access done $count"
