# The detailed router's violation report, judged: drt_report_check PATH DRVS returns the number
# of violations that the report at PATH lists, and stops with an error when the report is
# missing, holds a line that is not one of the router's (violation type, srcs, bbox, comment),
# or lists another number than DRVS, the router's own count (detailed_route_num_drvs).
# Sourced by pnr.tcl; crates/block/tests/flow_inputs.rs runs it on missing, garbled and
# disagreeing reports.
proc drt_report_check {path drvs} {
  if {![file exists $path]} { error "drt_check: detailed_route wrote no report $path" }
  set fh [open $path]; set txt [read $fh]; close $fh
  set n 0
  foreach line [split $txt "\n"] {
    set l [string trim $line]
    if {$l eq ""} continue
    if {[string match "violation type:*" $l]} { incr n; continue }
    if {[string match "srcs:*" $l] || [string match "bbox*" $l] || [string match "comment:*" $l]} continue
    error "drt_check: unparsed line of $path: $l"
  }
  if {$n != $drvs} { error "drt_check: $path lists $n violations, detailed_route counts $drvs" }
  return $n
}
