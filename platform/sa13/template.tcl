# sa13_template site.width: a number (or name) of the row template ($::env(TEMPLATE_JSON), set by
# config.mk), by its path of keys.  Read as tapcell.tcl always did, with regexp on the text and
# no JSON package: each key is looked up inside the object of the one before (the template's
# keys are unique within their object), so "tracks.metal2.pitch" is not "tracks.metal1.pitch".
proc sa13_template {path} {
  set fh [open $::env(TEMPLATE_JSON)]
  set text [read $fh]
  close $fh
  foreach key [split $path .] {
    if {![regexp -indices "\"$key\"\\s*:\\s*" $text m]} {
      error "sa13: $path not found in $::env(TEMPLATE_JSON)"
    }
    set text [string range $text [expr {[lindex $m 1] + 1}] end]
    if {[string index $text 0] eq "\{"} {
      # keep only this object: up to its matching brace
      set depth 0
      set n [string length $text]
      for {set i 0} {$i < $n} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1 }
        if {$depth == 0} break
      }
      set text [string range $text 1 [expr {$i - 1}]]
    }
  }
  if {[regexp {^"([^"]*)"} $text -> str]} { return $str }
  if {![regexp {^-?[0-9][0-9.eE+-]*} $text num]} {
    error "sa13: $path in $::env(TEMPLATE_JSON) is neither a number nor a string"
  }
  return $num
}
