# Magic extraction of one cell

proc fail {message} {
    puts stderr "extract.tcl: error: $message"
    exit 2
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc extract_cell {} {
    set cell [setting EXTRACT_CELL]
    set format [setting EXTRACT_LAYOUT_FORMAT]
    set layout [setting EXTRACT_LAYOUT]
    set output [setting EXTRACT_OUTPUT]
    puts "extract.tcl: $cell from $layout"

    # Load the layout
    if {$format eq "mag"} {
        # load makes a new empty cell when the file is missing, so look first
        set view [file join $layout $cell.mag]
        if {![file isfile $view]} {
            fail "no layout $cell.mag in $layout"
        }
        load $view
    } elseif {$format eq "gds"} {
        set netlist [setting EXTRACT_NETLIST]
        foreach path [list $layout $netlist] {
            if {![file isfile $path]} {
                fail "$path is not a file"
            }
        }
        gds read $layout
        if {[lsearch -exact [cellname list allcells] $cell] < 0} {
            fail "cell $cell is not in $layout"
        }

        # GDS cells carry their ports in label order. readspice puts them in the netlist's
        # order, but only for cells already in memory, so it must follow gds read.
        readspice $netlist
        load $cell
    } else {
        fail "EXTRACT_LAYOUT_FORMAT must be mag or gds, not '$format'"
    }
    if {[cellname list self] ne $cell} {
        fail "loaded [cellname list self] instead of $cell"
    }

    # Extract into the working folder, never next to the kit's view
    select top cell
    extract do local
    extract all

    # Write every coupling capacitance, since lvs sets the threshold to infinity
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $output
    if {![file isfile $output] || [file size $output] == 0} {
        fail "ext2spice wrote no netlist $output"
    }
    puts "extract.tcl: wrote $output"
}

crashbackups stop
drc off

# Another run that holds the same .mag would make this one open it read-only, and Magic then
# reports no edit cell, so take no lock; the view is never written.
locking disable

# An error inside a script leaves Magic at its prompt, which exits 0 on end of input
if {[catch extract_cell message]} {
    fail $message
}
quit -noprompt
