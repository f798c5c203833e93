set results $::env(ENCODER_RESULTS)
set out $::env(ENCODER_OUT)
set view $::env(ENCODER_VIEW)

read_db $results/6_final.odb
read_liberty $::env(ENCODER_LIBERTY)
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(ENCODER_SDC)

proc write_report { path lines } {
  set file [open $path w]
  foreach line $lines {
    puts $file $line
  }
  close $file
}

switch $view {
  slow -
  fast {
    sta::redirect_file_begin $out/timing_$view.rpt
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    sta::redirect_file_end

    sta::redirect_file_begin $out/paths_$view.rpt
    check_setup -verbose
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -group_path_count 3 -digits 3
    sta::redirect_file_end

    sta::redirect_file_begin $out/electrical_$view.rpt
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    sta::redirect_file_end

    write_sdc $out/applied_$view.sdc
  }
  typical {
    read_vcd -scope $::env(ENCODER_SCOPE) $::env(ENCODER_VCD)
    sta::redirect_file_begin $out/power.rpt
    report_activity_annotation
    report_power -digits 6
    sta::redirect_file_end
  }
  layout {
    # check_antennas gives the number of nets that break the rule
    set antenna_nets [check_antennas -report_file $out/antennas_detail.rpt]
    write_report $out/antennas.rpt [list "antenna_nets $antenna_nets"]

    # instances by master, fill and tap left out, with the pins the leakage deck needs
    set lines {}
    set counts [dict create]
    foreach inst [[ord::get_db_block] getInsts] {
      set master [$inst getMaster]
      if { [$master getType] in {CORE_SPACER CORE_WELLTAP} } {
        continue
      }
      dict incr counts [$master getName]
    }
    set total 0
    foreach name [lsort [dict keys $counts]] {
      set count [dict get $counts $name]
      incr total $count
      lappend lines "cell $name $count"
      foreach port [get_lib_pins -of_objects [get_lib_cells */$name]] {
        set role [get_property $port direction]
        if { [get_property $port is_register_clock] } {
          set role clock
        }
        lappend lines "pin $name [get_property $port name] $role"
      }
    }
    lappend lines "total $total"
    write_report $out/cells.rpt $lines
  }
  default {
    error "unknown view $view"
  }
}
