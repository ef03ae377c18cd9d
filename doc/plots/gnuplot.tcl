source [file join [file dirname [file normalize [info script]]] .. .. benches measure.tcl]

namespace eval gnuplot {}

# each data set is written beside the picture and named in the script as @name@
proc gnuplot::draw {png_path script sets} {
    if {[file extension $png_path] ne ".png"} {
        error "$png_path: the picture must be a .png file"
    }
    set work [file rootname $png_path]
    set paths [list $work.gp]
    set names {}
    foreach {name rows} $sets {
        if {[llength $rows] == 0} {
            error "no points for $name"
        }
        set path $work.$name
        lappend paths $path
        lappend names @$name@ $path
        files::write_text $path [join [lmap row $rows {join $row " "}] \n]\n
    }

    file delete $png_path
    try {
        files::write_text $work.gp "set terminal pngcairo size 800,420 font ',10'\nset output '$png_path'\n[string map $names $script]\n"
        exec gnuplot $work.gp
    } finally {
        file delete {*}$paths
    }
    if {![file isfile $png_path] || [file size $png_path] == 0} {
        error "gnuplot wrote no picture to $png_path"
    }
}

# the main body of a plot script: usage on a wrong argument count, one line on any error
proc gnuplot::main {usage count body} {
    if {[llength $::argv] != $count} {
        puts stderr "usage: $usage"
        exit 2
    }
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: [string map {\n { }} $message]"
        exit 1
    }
}
