# sourced by openroad from the run folder's run.tcl, which sets database

read_db $database
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {![string match hapra_* $master]} continue
    puts "supplies instance [$inst getName] $master"
    foreach iterm [$inst getITerms] {
        set mterm [$iterm getMTerm]
        set type [$mterm getSigType]
        if {$type ni {POWER GROUND}} continue
        set net [$iterm getNet]
        if {$net eq "NULL"} {
            puts "supplies pin [$inst getName] [$mterm getName] $type - -"
        } else {
            puts "supplies pin [$inst getName] [$mterm getName] $type [$net getName] [$net getSigType]"
        }
    }
}
puts "supplies done"
