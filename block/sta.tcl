# OpenSTA on one corner of coshift_block (flow/block.py sta_batch; `sta -threads 1`).
# Environment: COSHIFT_LIBERTY (the corner's Liberty files), COSHIFT_NETLIST,
# COSHIFT_DESIGN, COSHIFT_CASES (a file of cases, one per line: `OUT SDC SPEF`,
# SPEF `-` to read the SDC only).
# The Liberty files and the netlist are read and linked once; each case then
# starts from nothing else (sta::clear_sta drops every constraint and all
# parasitics), reads its SDC (and SPEF) and writes into its folder OUT: sta.log
# (its own output), sdc_as_read.sdc (write_sdc of the constraints as read) and,
# renamed into place last, result.txt: `key value` lines (times ns, loads pF).
# A case that raises leaves error.txt instead, and the next case runs.
foreach lib $::env(COSHIFT_LIBERTY) { read_liberty $lib }
read_verilog $::env(COSHIFT_NETLIST)
link_design $::env(COSHIFT_DESIGN)

proc coshift_case { out sdc spef } {
  sta::clear_sta
  set_cmd_units -time ns -capacitance pF
  read_sdc $sdc
  write_sdc -no_timestamp -digits 6 $out/sdc_as_read.sdc

  set f [open $out/result.tmp w]
  foreach lib [get_libs *] { puts $f "liberty [get_property $lib filename]" }
  foreach port [all_inputs] { puts $f "input [get_full_name $port]" }
  foreach port [all_outputs] { puts $f "output [get_full_name $port]" }

  if { $spef != "-" } {
    read_spef $spef
    puts $f "spef $spef"
    report_parasitic_annotation -report_unannotated > $out/annotation.rpt
    report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance fanout} \
      -digits 4 > $out/setup.rpt
    report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance fanout} \
      -digits 4 > $out/hold.rpt
    # worst slack (not clipped at 0) and total negative slack
    foreach {check mm} {setup max hold min} {
      puts $f "${check}_ws [format %.9f [sta::worst_slack -$mm]]"
      puts $f "${check}_tns [format %.9f [sta::time_sta_ui [sta::total_negative_slack_cmd $mm]]]"
    }
    # Limit violations, counted exactly: every checked pin listed with its
    # slack, the VIOLATED ones counted. (OpenSTA's own violation counts and its
    # -violators list treat a miss below 1e-15 in SI units as none: 1 fF of
    # capacitance.)
    foreach kind {max_slew max_capacitance max_fanout} {
      report_check_types -$kind -max_count 1000000 -digits 6 > $out/$kind.rpt
      set fh [open $out/$kind.rpt]
      puts $f "${kind}_violations [regexp -all {\(VIOLATED\)} [read $fh]]"
      close $fh
    }

    # The derates in force: the arrival at the first register output (clock tree
    # and clock-to-Q: cell and net delays only) with the SDC's derates, and
    # further down without them.
    set regs [lsort -command {apply {{a b} {string compare [get_full_name $a] [get_full_name $b]}}} \
      [all_registers -output_pins]]
    set reg_pin [lindex $regs 0]
    set vertex [lindex [sta::Pin_vertices $reg_pin] 0]
    puts $f "derate_pin [get_full_name $reg_pin]"
    foreach mm {max min} {
      puts $f "arrival_${mm}_derated [format %.12e [[sta::vertex_worst_arrival_path $vertex $mm] arrival]]"
    }

    # The worst slew, load and fanout as the limit checks see them: with the
    # design's limits at (nearly) zero, every checked pin violates and the worst
    # slack is the limit minus the worst value.
    set_max_transition 1e-9 [current_design]
    set_max_capacitance 1e-9 [current_design]
    set_max_fanout 0 [current_design]
    puts $f "worst_slew [format %.9f [expr {[sta::max_slew_check_limit] - [sta::max_slew_check_slack]}]]"
    puts $f "worst_load [format %.9f [expr {[sta::max_capacitance_check_limit] - [sta::max_capacitance_check_slack]}]]"
    puts $f "worst_fanout [format %.0f [expr {[sta::max_fanout_check_limit] - [sta::max_fanout_check_slack]}]]"

    unset_timing_derate
    foreach mm {max min} {
      sta::worst_slack -$mm ;# brings the arrivals up to date
      puts $f "arrival_${mm}_underated [format %.12e [[sta::vertex_worst_arrival_path $vertex $mm] arrival]]"
    }
  }
  close $f
  file rename -force $out/result.tmp $out/result.txt
}

set cases [open $::env(COSHIFT_CASES)]
while { [gets $cases line] >= 0 } {
  lassign $line out sdc spef
  log_begin $out/sta.log
  if { [catch { coshift_case $out $sdc $spef } err] } {
    puts "Error: $err"
    set fe [open $out/error.txt w]
    puts $fe $err
    close $fe
  }
  log_end
}
close $cases
