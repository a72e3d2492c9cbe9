# Magic full DRC of one GDS top cell.  env: GDS CELL OUT
# Writes per-rule box counts and a last line "DRC_TOTAL n".
drc off
gds read $::env(GDS)
load $::env(CELL)
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set fh [open $::env(OUT).tmp w]
set total 0
foreach {rule boxes} [drc listall why] {
    incr total [llength $boxes]
    puts $fh [format "%5d  %s" [llength $boxes] $rule]
    foreach b [lrange $boxes 0 4] { puts $fh "       at $b" }
}
puts $fh "DRC_TOTAL $total"
close $fh
file rename -force $::env(OUT).tmp $::env(OUT)
quit -noprompt
