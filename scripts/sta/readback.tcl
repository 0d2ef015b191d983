# Liberty read-back in OpenSTA

# Take the library list
# The files come in READBACK_LIBERTY because sta passes no arguments to its
# command file.
if {![info exists ::env(READBACK_LIBERTY)] || [llength $::env(READBACK_LIBERTY)] == 0} {
  puts stderr "readback: set READBACK_LIBERTY to the Liberty files to read"
  exit 1
}
set library_files $::env(READBACK_LIBERTY)

# Read each library once
set library_names {}
foreach library_file $library_files {
  if {![file readable $library_file]} {
    puts stderr "readback: $library_file not found"
    exit 1
  }
  set known {}
  foreach library [get_libs -quiet *] {
    lappend known [get_name $library]
  }
  read_liberty $library_file
  set added {}
  foreach library [get_libs -quiet *] {
    set name [get_name $library]
    if {[lsearch -exact $known $name] < 0} {
      lappend added $name
    }
  }
  if {[llength $added] != 1} {
    puts stderr "readback: $library_file adds no new library (its name may already be read)"
    exit 1
  }
  lappend library_names [lindex $added 0]
}

# Give every library its own scene
# Libraries of one kit share cell names, and OpenSTA reads a pin's capacitance
# from the scene's library, not from the library of the instance's cell.
# Without a scene per library every cell reads its pins from the last library
# loaded.
set scene_index 0
foreach library_file $library_files {
  define_scene readback$scene_index -mode default -liberty $library_file
  incr scene_index
}

# Link the probe net
read_verilog [file join [file dirname [info script]] readback_top.v]
link_design readback_top
set_cmd_units -capacitance fF
set_input_delay 0 [get_ports probe_in]
set_output_delay 0 [get_ports probe_out]

# Read the load on the probe net for one edge
# The Cap column of the probe_in line holds the pin capacitance of that edge.
proc probe_capacitance {scene edge} {
  sta::redirect_string_begin
  report_checks -unconstrained -${edge}_from [get_ports probe_in] \
    -scenes $scene -fields {capacitance} -digits 6
  set report [sta::redirect_string_end]
  foreach line [split $report "\n"] {
    if {[regexp {^\s*([-+0-9.eE]+)\s+[-+0-9.eE]+\s+[-+0-9.eE]+\s+[v^] probe_in \(in\)} $line -> capacitance]} {
      return $capacitance
    }
  }
  error "readback: no $edge capacitance on probe_in in scene $scene"
}

# Print every input and three-state pin
set scene_index 0
foreach library_name $library_names {
  set scene readback$scene_index
  incr scene_index
  foreach cell [get_lib_cells $library_name/*] {
    set cell_name [get_name $cell]
    foreach pin [get_lib_pins $library_name/$cell_name/*] {
      set direction [get_property $pin direction]
      if {$direction ne "input" && $direction ne "tristate"} {
        continue
      }
      set pin_name [get_name $pin]
      make_instance readback_cell $library_name/$cell_name
      connect_pin probe_in readback_cell/$pin_name
      set rise [probe_capacitance $scene rise]
      set fall [probe_capacitance $scene fall]
      disconnect_pin probe_in readback_cell/$pin_name
      delete_instance readback_cell
      puts "$library_name $cell_name $pin_name rise $rise fall $fall"
    }
  }
}
