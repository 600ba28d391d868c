# Joined logical lines, comments dropped, lower case when fold is set. fail comes from the
# script that sources this
proc spice_lines {file {fold 0}} {
  if {![file readable $file]} { fail "cannot read $file" }
  set handle [open $file]
  set text [read $handle]
  close $handle
  if {$fold} { set text [string tolower $text] }
  set lines {}
  foreach line [split $text \n] {
    if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
    if {[string index $line 0] eq "+"} {
      if {![llength $lines]} { fail "$file: continuation with no line before it" }
      lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
      lappend lines $line
    }
  }
  return $lines
}
