set root [file normalize [file join [file dirname [info script]] ..]]
set cases $root/tests/cases/model
set folder [file join $root build model_images_test]
file delete -force $folder
file mkdir $folder

set handle [open $cases/loop.args]
set parameters [string trim [read $handle]]
close $handle

set passed 0
set failed 0

# Each job runs in the Icarus image and in the Verilator image, and the two outputs
# must be the same to the byte, so the benches may take either.
set jobs {
    generate  {+job=generate +bits=16384}
    convert   {+job=convert +inputs=INPUTS}
    sine      {+job=sine +samples=256 +bin=67}
    calibrate {+job=calibrate}
}
foreach {job arguments} $jobs {
    set arguments [string map [list INPUTS $cases/inputs.txt] $arguments]
    foreach image {icarus verilator} command [list [list vvp -n $root/build/troca_model_run.vvp] $root/build/model/troca_model_run] {
        set out($image) $folder/$job.$image
        if {[catch {exec {*}$command {*}$arguments +out=$out($image) {*}$parameters} message] || ![file exists $out($image)]} {
            puts "FAIL $job in $image: $message"
            incr failed
            set out($image) ""
        }
    }
    if {$out(icarus) eq "" || $out(verilator) eq ""} {
        continue
    }
    set text {}
    foreach image {icarus verilator} {
        set handle [open $out($image)]
        lappend text [read $handle]
        close $handle
    }
    if {[lindex $text 0] eq [lindex $text 1] && [string length [lindex $text 0]] > 10} {
        incr passed
    } else {
        puts "FAIL $job: the Icarus and Verilator images wrote different outputs"
        incr failed
    }
}

# A parameter left out must stop the model.
set short [lsearch -all -inline -not -glob $parameters +noise_b=*]
if {[catch {exec $root/build/model/troca_model_run +job=sine +samples=256 +bin=67 +out=$folder/short {*}$short} message]
    && [string match "*needs +noise_b=*" $message]} {
    incr passed
} else {
    puts "FAIL missing parameter: the model ran without +noise_b"
    incr failed
}

puts "model images: $passed passed, $failed failed"
exit [expr {$failed > 0}]
