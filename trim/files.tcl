namespace eval files {}

proc files::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc files::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
