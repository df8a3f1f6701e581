namespace eval files {}

proc files::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode FILES "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc files::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
