set file [open $::env(PLATFORM_DIR)/config.mk]
set config [read $file]
close $file

proc setting { name } {
  if { ![regexp -line "^export $name = (.*)$" $::config -> value] } {
    error "$::env(PLATFORM_DIR)/config.mk sets no $name"
  }
  return [string map [list {$(FLOW_HOME)} $::env(FLOW_HOME)] $value]
}

proc signal_nets { inst } {
  set nets {}
  foreach iterm [$inst getITerms] {
    if { [$iterm getSigType] == "SIGNAL" && [$iterm getNet] != "NULL" } {
      lappend nets [[$iterm getNet] getName]
    }
  }
  return $nets
}

# -verbose reports a net that passes only when it is named
proc check { when } {
  puts "antenna check $when repair"
  foreach net [[ord::get_db_block] getNets] {
    check_antennas -verbose -net [$net getName]
  }
  puts "antenna violations $when repair: [check_antennas]"
}

read_lef [setting TECH_LEF]
read_lef [setting SC_LEF]
read_liberty [setting LIB_FILES]
read_def $::env(DEF)
source [setting MAKE_TRACKS]
set_routing_layers -signal [setting MIN_ROUTING_LAYER]-[setting MAX_ROUTING_LAYER]
# the flow marks the antenna cell dont_use before its own repair
set_dont_use [setting DONT_USE_CELLS]
set block [ord::get_db_block]

check before

# repair_antennas removes the routes of every net that it repairs, for the router to
# draw again, and the router would not draw a wire that ends at no pin; so the drawn
# routes are kept aside and put back on each such net after routing
set drawn {}
foreach net [$block getNets] {
  if { [$net getWire] != "NULL" } {
    set copy [odb::dbWire_create $block 0]
    $copy append [$net getWire]
    dict set drawn [$net getName] $copy
  }
}
set placed [lmap inst [$block getInsts] { $inst getName }]

# no diode cell named, as in the flow, so OpenROAD takes the LEF's CORE ANTENNACELL
repair_antennas
check_placement -verbose
foreach inst [$block getInsts] {
  if { [$inst getName] ni $placed } {
    puts "inserted [$inst getName] [[$inst getMaster] getName] on [signal_nets $inst]"
  }
}
set rerouted [lmap net [$block getNets] {
  if { [$net getWire] != "NULL" || ![dict exists $drawn [$net getName]] } { continue }
  $net getName
}]
detailed_route
foreach name $rerouted {
  [[$block findNet $name] getWire] append [dict get $drawn $name]
}

check after
write_def $::env(REPAIRED_DEF)
