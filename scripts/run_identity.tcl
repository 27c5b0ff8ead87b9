# Date and commit of a generated document, and whether the sources it rests on had
# uncommitted changes.
proc run_identity {{sources {spice benches signoff layout scripts}}} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set changed [string trim [exec git status --porcelain -- {*}$sources]]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set text "on $date from commit $commit"
    if {$changed ne ""} { append text " with uncommitted changes" }
    return $text
}
