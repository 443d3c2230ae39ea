# Reading an input file, with a clear error when it is missing

proc read_file {path what} {
    if {![file readable $path]} {
        error "$what $path not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
