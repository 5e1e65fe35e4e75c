# Run from the project's root: openroad -exit -no_init -threads 1 flow/sar_ctrl.tcl
# The stock flow builds build/flow; each corner is then timed in an openroad session of its
# own, on the routed design with that corner's library alone loaded, and writes
# build/flow/timing_CORNER.rpt. tools/flow_report.py reads the reports. Both corners take the
# flow's one OpenRCX extraction (6_final.spef): the platform's rules hold a single RC corner.

set root [pwd]
set work $root/build/flow
set results $work/results/sky130hd/sar_ctrl/base
set orfs [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work]

if {[info exists ::env(FLOW_CORNER)]} {
  # ONE CORNER
  # The corner's library is the one that flow/config.mk gives the flow.
  set corner $::env(FLOW_CORNER)
  set name [string toupper $corner]_LIB_FILES
  set libraries [string map [list "$name: " ""] [exec {*}$orfs -s print-$name]]
  read_db $results/6_final.odb
  foreach library $libraries {
    read_liberty $library
  }
  read_spef $results/6_final.spef
  read_sdc $root/flow/sar_ctrl.sdc
  set_propagated_clock [all_clocks]

  set report $work/timing_$corner.rpt
  report_worst_slack -max -digits 4 > $report
  report_worst_slack -min -digits 4 >> $report
  report_checks -path_delay max -digits 4 >> $report
  report_checks -path_delay min -digits 4 >> $report
  check_setup -verbose >> $report
  exit 0
}

# STOCK FLOW
# Every run starts from the RTL, so a changed source never meets an old result.
set ::env(TMPDIR) /tmp
foreach folder {logs objects reports results} {
  file delete -force $work/$folder/sky130hd/sar_ctrl
}
file mkdir $work
foreach corner {slow fast} {
  file delete -force $work/timing_$corner.rpt
}
exec {*}$orfs NUM_CORES=1 >& $work/flow.log

# CORNERS
foreach corner {slow fast} {
  set ::env(FLOW_CORNER) $corner
  exec openroad -exit -no_init -threads 1 [info script] >& $work/timing_$corner.log
}
unset ::env(FLOW_CORNER)
