# sa13_template site.width: a value of the row template ($::env(TEMPLATE_JSON), set by config.mk)
# by its path of keys, read with tcllib's json package (on this kind of machine in every Tcl the
# flow runs).
package require json

proc sa13_template {path} {
  if {![info exists ::sa13_template_dict]} {
    set fh [open $::env(TEMPLATE_JSON)]
    set ::sa13_template_dict [json::json2dict [read $fh]]
    close $fh
  }
  set keys [split $path .]
  if {![dict exists $::sa13_template_dict {*}$keys]} {
    error "sa13: $path not found in $::env(TEMPLATE_JSON)"
  }
  return [dict get $::sa13_template_dict {*}$keys]
}
