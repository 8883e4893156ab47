# Whole text files in one step, for benches and tests alike.
#   read_text PATH        -> the file's text
#   write_text PATH TEXT  -> PATH holds TEXT as given (no newline added)

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc write_text {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}
