namespace eval plot {
    variable data build/plots
    variable pictures doc/plots
}

proc plot::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc plot::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# RUN IDENTITY
# Taken when a bench starts and kept beside its run folder, so that a plot drawn
# again from the same folder still names the run that made the data. The model
# rests on the RTL and the testbench as well as on the decks.
source [file join [file dirname [info script]] run_identity.tcl]

proc plot::identity {} {
    return "Run [run_identity {spice benches signoff layout scripts rtl model tb}]"
}

# BENCH RUN
# signoff sim exits non-zero on any unmet row, so a run counts as made when the
# bench left the file that the plot reads. With reuse, an earlier run's folder and
# identity are taken as they are. Returns the run's folder, identity and command.
proc plot::bench {bench corner wanted reuse} {
    variable data
    set out $data/${bench}_$corner
    set command "signoff sim signoff/troca.toml $bench --corner $corner --out $out"
    if {!$reuse} {
        file delete -force $out $out.run
        file mkdir $data
        write_file $out.run "[identity]\n$command\n"
        catch {exec {*}$command > $out.log 2>@1}
    }
    set folder $out/spec/$bench/$corner
    if {![file exists $out.run] || ![file readable $folder/$wanted]} {
        error "no $folder/$wanted from the $bench bench at $corner, see $out.log"
    }
    return [list $folder {*}[split [string trim [read_file $out.run]] \n]]
}

proc plot::reuse {arguments usage} {
    if {$arguments ni {{} --reuse}} {
        puts stderr "usage: $usage \[--reuse\]"
        exit 2
    }
    return [expr {$arguments eq "--reuse"}]
}

# GNUPLOT
# Every picture is 640 x 420, with the run that made it in a footnote of two lines.
proc plot::draw {name script footnote} {
    variable data
    variable pictures
    set label [string map {\" \\\" \n \\n} $footnote]
    set header [join [list \
        "set terminal png size 640,420 font 'Sans,9' noenhanced" \
        "set output '$pictures/$name.png'" \
        "set label 100 \"$label\" at screen 0.01, screen 0.045 font 'Sans,7' textcolor rgb 'gray40'" \
        "set grid lc rgb 'gray85'" \
        "set key noautotitle"] \n]
    file mkdir $data $pictures
    write_file $data/$name.gp "$header\n$script\n"
    exec gnuplot $data/$name.gp
}
