# vicsize package index
package ifneeded vicsize::tia 0.1 [list source [file join $dir tia.tcl]]
package ifneeded vicsize::emit 0.1 [list source [file join $dir emit.tcl]]
