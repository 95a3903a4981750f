# =============================================================================
# output.tcl  Output files written whole or not at all
# =============================================================================

namespace eval ::didas::output {}

# ---------------------------------------------------------------- checks
# A path is refused before any work when its folder cannot be made: the
# nearest existing ancestor must be a writable folder.  Root passes every
# permission test, so a path under a plain file is the usual refusal.

proc ::didas::output::writable {command option path} {
    if {$path eq ""} {
        error "$command: $option is empty"
    }
    set normal [file normalize $path]
    if {[file isdirectory $normal]} {
        error "$command: $option '$path' is a folder, not a file"
    }
    if {[file exists $normal] && ![file writable $normal]} {
        error "$command: $option '$path' cannot be written"
    }
    set ancestor [file dirname $normal]
    while {![file exists $ancestor]} {
        set parent [file dirname $ancestor]
        if {$parent eq $ancestor} { break }
        set ancestor $parent
    }
    if {![file isdirectory $ancestor] || ![file writable $ancestor]} {
        error "$command: $option '$path' cannot be written, because '$ancestor' is not a writable folder"
    }
}

# ---------------------------------------------------------------- writing
# Each file is written under its partial name and renamed only once every
# file of the step is whole; on any error the partial files are removed.
# The partial name holds the process id, because parallel runs of one
# script may write the same file.

proc ::didas::output::partial {path} {
    return $path.partial-[pid]
}

proc ::didas::output::commit {command files} {
    dict for {path text} $files {
        if {[file isdirectory $path]} {
            error "$command: cannot write '$path', because it is a folder"
        }
    }
    set written {}
    set failure ""
    dict for {path text} $files {
        set partial [partial $path]
        if {[catch {
            file mkdir [file dirname $path]
            set channel [open $partial w]
            fconfigure $channel -translation lf
            puts -nonewline $channel $text
            close $channel
        } message]} {
            set failure "$command: cannot write '$path': [lindex [split $message \n] 0]"
            catch {close $channel}
            lappend written $partial
            break
        }
        lappend written $partial
    }
    if {$failure ne ""} {
        foreach partial $written { catch {file delete -- $partial} }
        error $failure
    }
    dict for {path text} $files {
        file rename -force -- [partial $path] $path
    }
    return [dict keys $files]
}
