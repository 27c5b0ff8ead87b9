namespace eval deck {
    variable root [file normalize [pwd]]
}

proc deck::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set, so this bench must run through signoff"
    }
    return $::env($name)
}

# DRAWN CELLS
# A schematic's node xdut.x1.n is xdut.x1_n once the cell comes from Magic's extraction,
# so probes into a drawn cell are rewritten as signoff rewrites them in its own decks.
proc deck::extracted_cells {netlist} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    return [regexp -all -inline -line {^\* (\w+), extracted\M} $text]
}

proc deck::flatten {text netlist} {
    set joined [string map [list "\n+" " "] $text]
    foreach {line cell} [extracted_cells $netlist] {
        set instances [regexp -all -inline -line -nocase "^(x\\S*)\\s.*\\s$cell\\s*\$" $joined]
        foreach {line instance} $instances {
            set pattern "(?i)(?:^|\[^\\w.\])[string map {. \\.} $instance]\\.((?:x\[\\w\\\[\\\]\]*\\.)+)"
            while {[regexp -indices $pattern $text -> tail]} {
                set text [string replace $text {*}$tail [string map {. _} [string range $text {*}$tail]]]
            }
        }
    }
    return $text
}

# INCLUDES
# The project's included files are read in with $ROOT named, as signoff reads a deck.
proc deck::inline {path} {
    variable root
    set handle [open $path]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file] && [string match $root/* $file]} {
            lappend lines "* $line" [inline $file]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# ngspice lowers the case of a path in sim_args, so the Icarus image is linked into
# the run's folder under a name of its own.
proc deck::link_images {text folder} {
    set count 0
    while {[regexp -indices -nocase {sim_args\s*=\s*\[\s*"([^".][^"]*)"} $text -> path]} {
        set image [string range $text {*}$path]
        set link $folder/cosim[incr count]
        file delete $link
        file link -symbolic $link $image
        set text [string replace $text {*}$path ./cosim$count]
    }
    return $text
}

# RUN
# The deck's title line stays first, the corner's models and the cells follow it, and
# $ROOT names the project. Returns a dict of every "name = number" line, each name
# with the list of its values in the order printed. A deck that prints ERROR, an
# ngspice error or a non-zero exit stops the bench.
proc deck::run {name deck} {
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]

    set lines [split [inline $deck] \n]
    set body [join [lrange $lines 1 end] \n]
    if {![regexp -line {^\s*set num_threads=1\s*$} $body]} {
        error "$deck does not set num_threads=1"
    }
    set body [link_images [flatten $body $netlist] $folder]
    set run $folder/$name.sp
    set handle [open $run w]
    puts $handle "[lindex $lines 0]\n.include $header\n.include $netlist\n$body"
    close $handle

    set log $folder/$name.log
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >$log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name ($message), see $log"
    }
    set handle [open $log]
    set output [read $handle]
    close $handle
    foreach line [split $output \n] {
        if {[regexp {^(ERROR|Error)\M|Unable to open} $line]} {
            error "$name: $line (see $log)"
        }
    }

    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict lappend values $key $value
        }
    }
    return $values
}

# The one value of a figure that a deck must print once.
proc deck::value {values name} {
    if {![dict exists $values $name] || [llength [dict get $values $name]] != 1} {
        error "the deck printed [expr {[dict exists $values $name] ? [llength [dict get $values $name]] : 0}] values of $name, not one"
    }
    return [dict get $values $name]
}

# MODEL
# One job of the controller around the loop model, from the image that make model builds.
proc deck::run_model {arguments} {
    variable root
    set image $root/build/model/troca_model_run
    if {![file executable $image]} {
        error "$image is missing: make model builds it"
    }
    if {[catch {exec $image {*}$arguments 2>@1} output]} {
        error "the model failed: $output"
    }
    return $output
}
