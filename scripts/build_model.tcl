set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/model
if {[catch {exec openvaf model/gaurix_vco.va -o build/model/gaurix_vco.osdi 2>@1} message]} {
    puts stderr "openvaf failed: $message"
    exit 1
}
if {![file isfile build/model/gaurix_vco.osdi]} {
    puts stderr "openvaf wrote no build/model/gaurix_vco.osdi"
    exit 1
}
puts "built build/model/gaurix_vco.osdi"
