# Shared by the checks of the top netlist against the macro's printout

proc read_text {path} {
    if {![file readable $path]} {error "no $path: run make macro first"}
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}
