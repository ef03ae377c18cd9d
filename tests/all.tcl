set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# each file runs in its own tclsh, and one that fails to load is caught by its
# missing summary line
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output

    set total {}
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            break
        }
    }
    if {$status || $total eq ""} {
        lappend broken $name
        continue
    }

    # a skipped test proves nothing, so it counts as failed
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

if {[llength [glob -nocomplain -directory $here *.test]] == 0} {
    lappend broken "(no test files)"
}
foreach name $broken {
    puts "$name could not be run"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
