# Function grouping as OpenSTA reads it
read_liberty [file join [file dirname [info script]] boolean_mix.lib]

# Print each cell's output function
foreach cell [get_lib_cells nokit__boolean_mix/*] {
  set name [get_name $cell]
  sta::redirect_string_begin
  report_lib_cell nokit__boolean_mix/$name
  set report [sta::redirect_string_end]
  if {![regexp {\sY output function=(\S+)} $report -> function]} {
    puts stderr "boolean_mix: no function on $name/Y"
    exit 1
  }
  puts "$name $function"
}
