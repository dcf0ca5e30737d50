# time_arc.tcl: time one cell arc in OpenSTA with POCV and print, for both output edges, the
# arc's delay and output slew, mean and sigma (early and late), between "GBW begin" and "GBW end".
#
# Run as `sta -no_init -no_splash -exit time_arc.tcl` in a run folder, with the environment:
#   GBW_LIBERTY        Liberty file to read
#   GBW_NETLIST        structural Verilog netlist (input ports -> one instance -> output port)
#   GBW_TOP            its module name
#   GBW_SDC            constraints (clock, input/output delay, input transition, load, side inputs)
#   GBW_POCV_MODE      sta_pocv_mode (normal or skew_normal)
#   GBW_POCV_QUANTILE  sta_pocv_quantile
#   GBW_ARC_FROM       instance pin the arc starts at (u1/A)
#   GBW_ARC_TO         instance pin the arc ends at (u1/X)
#   GBW_ARC_SENSE      the timing_sense of the group to time (positive_unate, negative_unate), or
#                      "any" for a related pin with one group to the output
#
# A related pin with two groups to the output (hd mux2_1 S>X, xor2_1 A>X and B>X: one
# positive_unate, one negative_unate) is two timing arcs from the pin in OpenSTA. The arc of
# GBW_ARC_SENSE is taken: in report_edges the lines whose input and output edges fit the sense
# (the same edge: positive_unate; opposite edges: negative_unate), in report_dcalc the sections
# after its "Arc sense:" line. With the side inputs held by set_case_analysis at a vector that
# sensitizes the pin with the group's sense, OpenSTA 3.1.0 disables the arc of the other sense
# ("Disabled by constant"; hd mux2_1 with A0=0 A1=1: S>X negative_unate disabled, positive_unate
# timed for both output edges; xor2_1 with B=0: A>X negative_unate disabled; with B=1 the
# positive_unate one; run with `sta` on the shipped hd tt library), and keeps the group's own arc
# for both edges. A taken arc that OpenSTA shows disabled stops the script with an error.
#
# Numbers come from report_edges -report_variance (the timing graph's arc delay, mean[sigma]
# early:late) and report_dcalc (the arc's table values: delay, slew and their early/late sigma),
# both in ns with 9 digits. The two must agree on the delay; any value that cannot be found or
# does not agree stops the script with an error. (report_slews is not used: the slew of the output
# pin is taken over every arc into it, also those from inputs held constant.)
# Result lines, one per output edge (rise = output rising, as cell_rise/rise_transition):
#   GBW edge <rise|fall> from <rise|fall> delay_mean V delay_sigma_early V delay_sigma_late V
#       slew_mean V slew_sigma_early V slew_sigma_late V slew_index V load_index V
# (one line; slew_index and load_index are the table indexes report_dcalc shows).

proc gbw_env { name } {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "GBW: environment variable $name is not set"
  }
  return $::env($name)
}

proc gbw_capture { args } {
  sta::redirect_string_begin
  if { [catch { uplevel 1 $args } msg] } {
    sta::redirect_string_end
    error $msg
  }
  return [sta::redirect_string_end]
}

proc gbw_edge_name { tr } {
  if { $tr == "^" } { return rise }
  if { $tr == "v" } { return fall }
  error "GBW: unknown transition '$tr'"
}

proc gbw_number { text what } {
  if { ![string is double -strict $text] } {
    error "GBW: $what is not a number: '$text'"
  }
  return $text
}

proc gbw_agree { a b tol what } {
  if { abs($a - $b) > $tol } {
    error "GBW: $what disagree: $a and $b"
  }
}

set gbw_liberty [gbw_env GBW_LIBERTY]
set gbw_netlist [gbw_env GBW_NETLIST]
set gbw_top [gbw_env GBW_TOP]
set gbw_sdc [gbw_env GBW_SDC]
set gbw_from [gbw_env GBW_ARC_FROM]
set gbw_to [gbw_env GBW_ARC_TO]
set gbw_quantile [gbw_number [gbw_env GBW_POCV_QUANTILE] GBW_POCV_QUANTILE]
set gbw_sense [gbw_env GBW_ARC_SENSE]
if { $gbw_sense != "any" && $gbw_sense != "positive_unate" && $gbw_sense != "negative_unate" } {
  error "GBW: GBW_ARC_SENSE '$gbw_sense' is not any, positive_unate or negative_unate"
}

# True when an arc from input edge in_tr to output edge out_tr has the asked sense.
proc gbw_fits_sense { in_tr out_tr } {
  global gbw_sense
  if { $gbw_sense == "positive_unate" } { return [expr { $in_tr == $out_tr }] }
  if { $gbw_sense == "negative_unate" } { return [expr { $in_tr != $out_tr }] }
  return 1
}

# POCV before the first timing command.
set sta_pocv_mode [gbw_env GBW_POCV_MODE]
set sta_pocv_quantile $gbw_quantile

read_liberty $gbw_liberty
read_verilog $gbw_netlist
link_design $gbw_top
set_cmd_units -time ns -capacitance pF
read_sdc $gbw_sdc

set from_pin [get_pins $gbw_from]
set to_pin [get_pins $gbw_to]

set edges_text [gbw_capture report_edges -from $from_pin -to $to_pin -report_variance -digits 9]
set dcalc_text [gbw_capture report_dcalc -from $from_pin -to $to_pin -digits 9]
puts "# report_edges -from $gbw_from -to $gbw_to -report_variance -digits 9"
puts -nonewline $edges_text
puts "# report_dcalc -from $gbw_from -to $gbw_to -digits 9"
puts -nonewline $dcalc_text

# report_edges: "  ^ -> ^ mean[sigma]:mean[sigma]" (early:late), one line per edge and arc,
# " disabled" after it for an arc disabled by a constant.
set num {[-+0-9.eE]+}
array set edge_line {}
array set edge_disabled {}
foreach line [split $edges_text "\n"] {
  if { [regexp "^\\s*(\\^|v) -> (\\^|v) ($num)\\\[($num)\\\]:($num)\\\[($num)\\\](\\s+disabled)?\\s*\$" \
          $line -> in_tr out_tr m_early s_early m_late s_late disabled] } {
    if { ![gbw_fits_sense $in_tr $out_tr] } { continue }
    set out [gbw_edge_name $out_tr]
    if { $disabled != "" } {
      set edge_disabled($out) 1
      continue
    }
    if { [info exists edge_line($out)] } {
      error "GBW: report_edges shows more than one $gbw_sense arc to output $out"
    }
    gbw_agree $m_early $m_late 0.0 "report_edges early and late delay means of $out"
    set edge_line($out) [list [gbw_edge_name $in_tr] $m_late $s_early $s_late]
  }
}

# report_dcalc: sections "A ^ -> X ^" with "Delay = ", "Delay sigma(early) = ", ...
# An "Arc sense:" line starts each arc's sections; sections of another sense are skipped.
array set dcalc {}
set section ""
set arc_sense ""
foreach line [split $dcalc_text "\n"] {
  if { [regexp {^Arc sense: (\S+)$} $line -> arc_sense] } {
    set section ""
    continue
  }
  if { [regexp {^(\S+) (\^|v) -> (\S+) (\^|v)$} $line -> p_in in_tr p_out out_tr] } {
    if { $gbw_sense != "any" && $arc_sense != $gbw_sense } {
      set section ""
      continue
    }
    set section [gbw_edge_name $out_tr]
    if { [info exists dcalc($section,seen)] } {
      error "GBW: report_dcalc shows more than one arc to output $section"
    }
    set dcalc($section,seen) 1
    set dcalc($section,from) [gbw_edge_name $in_tr]
    set dcalc($section,sense) $arc_sense
    continue
  }
  if { $section == "" } { continue }
  foreach { key pattern } {
    delay_mean        {^Delay = (\S+)$}
    delay_sigma_early {^Delay sigma\(early\) = (\S+)$}
    delay_sigma_late  {^Delay sigma\(late\) = (\S+)$}
    slew_mean         {^Slew = (\S+)$}
    slew_sigma_early  {^Slew sigma\(early\) = (\S+)$}
    slew_sigma_late   {^Slew sigma\(late\) = (\S+)$}
    slew_index        {input_net_transition = (\S+)$}
    load_index        {total_output_net_capacitance = (\S+)$}
  } {
    if { [regexp $pattern $line -> value] } {
      set value [gbw_number $value "report_dcalc $key of $section"]
      if { [info exists dcalc($section,$key)] } {
        # Index lines repeat for every table of the section: they must all agree.
        if { $key != "slew_index" && $key != "load_index" } {
          error "GBW: report_dcalc shows $key of $section twice"
        }
        gbw_agree $dcalc($section,$key) $value 0.0 "report_dcalc $key of $section"
      }
      set dcalc($section,$key) $value
    }
  }
}

set keys {delay_mean delay_sigma_early delay_sigma_late slew_mean slew_sigma_early \
            slew_sigma_late slew_index load_index}
set result {}
foreach out {rise fall} {
  if { ![info exists edge_line($out)] } {
    if { [info exists edge_disabled($out)] } {
      error "GBW: the $gbw_sense arc to output $out is disabled by a constant (set_case_analysis)"
    }
    error "GBW: report_edges shows no $gbw_sense arc to output $out"
  }
  if { ![info exists dcalc($out,seen)] } {
    error "GBW: report_dcalc shows no arc to output $out"
  }
  foreach key $keys {
    if { ![info exists dcalc($out,$key)] } {
      error "GBW: report_dcalc shows no $key for output $out"
    }
  }
  if { ![gbw_fits_sense [expr { $dcalc($out,from) == "rise" ? "^" : "v" }] [expr { $out == "rise" ? "^" : "v" }]] } {
    error "GBW: report_dcalc's arc to output $out is from input $dcalc($out,from), not of sense $gbw_sense"
  }
  lassign $edge_line($out) in_edge m s_early s_late
  if { $in_edge != $dcalc($out,from) } {
    error "GBW: report_edges and report_dcalc disagree on the input edge of output $out"
  }
  # Same stored numbers printed twice: 1e-9 ns is the last printed digit.
  gbw_agree $m $dcalc($out,delay_mean) 1e-9 "report_edges and report_dcalc delay means of $out"
  gbw_agree $s_early $dcalc($out,delay_sigma_early) 1e-9 \
    "report_edges and report_dcalc early delay sigmas of $out"
  gbw_agree $s_late $dcalc($out,delay_sigma_late) 1e-9 \
    "report_edges and report_dcalc late delay sigmas of $out"
  set line "GBW edge $out from $in_edge"
  foreach key $keys {
    if { $key == "delay_mean" } {
      set value $m
    } elseif { $key == "delay_sigma_early" } {
      set value $s_early
    } elseif { $key == "delay_sigma_late" } {
      set value $s_late
    } else {
      set value $dcalc($out,$key)
    }
    append line " $key $value"
  }
  lappend result $line
}

puts "GBW begin time_arc"
puts "GBW units time ns capacitance pF"
puts "GBW pocv mode $sta_pocv_mode quantile $sta_pocv_quantile"
puts "GBW arc from $gbw_from to $gbw_to"
if { $dcalc(rise,sense) != $dcalc(fall,sense) } {
  error "GBW: report_dcalc's arcs to the two output edges differ in sense"
}
puts "GBW sense $dcalc(rise,sense)"
foreach line $result {
  puts $line
}
puts "GBW end time_arc"
