# time_path.tcl: time the path of L12 (GuardbandWatch specification, sections 7 and 12) in one
# OpenSTA session with POCV on, and print, between "GBW begin time_path" and "GBW end time_path",
# OpenSTA's own reports of the path's arrival at the output port for a rising and for a falling
# output edge (report_checks) and the output port's arrival mean and sigma
# (report_arrival -report_variance). The numbers are read from these reports by the project's C++
# parser (src/signoff/path/path.cpp), which checks every line.
#
# Run as `sta -no_init -no_splash -exit time_path.tcl` in a session folder, with the environment:
#   GBW_LIBERTY        Liberty file to read (the only library read)
#   GBW_NETLIST        structural Verilog netlist of the path
#   GBW_TOP            its module name
#   GBW_SDC            constraints (clock, input/output delay, input transition, load)
#   GBW_POCV_MODE      sta_pocv_mode (normal)
#   GBW_POCV_QUANTILE  sta_pocv_quantile (0: mean arrival; 3: mean + 3 sigma arrival)
#   GBW_PATH_FROM      input port of the path
#   GBW_PATH_TO        output port of the path
#
# POCV mode and quantile are set before the first timing command (OpenSTA 3.1.0 crashes when the
# mode is switched after timing has run) and read back from OpenSTA for the "GBW pocv" line.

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

set gbw_liberty [gbw_env GBW_LIBERTY]
set gbw_netlist [gbw_env GBW_NETLIST]
set gbw_top [gbw_env GBW_TOP]
set gbw_sdc [gbw_env GBW_SDC]
set gbw_from [gbw_env GBW_PATH_FROM]
set gbw_to [gbw_env GBW_PATH_TO]
set gbw_quantile [gbw_env GBW_POCV_QUANTILE]
if { ![string is double -strict $gbw_quantile] } {
  error "GBW: GBW_POCV_QUANTILE is not a number: '$gbw_quantile'"
}

# POCV before the first timing command.
set sta_pocv_mode [gbw_env GBW_POCV_MODE]
set sta_pocv_quantile $gbw_quantile

read_liberty $gbw_liberty
read_verilog $gbw_netlist
link_design $gbw_top
set_cmd_units -time ns -capacitance pF
read_sdc $gbw_sdc

set from_port [get_ports $gbw_from]
set to_port [get_ports $gbw_to]

set reports {}
foreach edge {rise fall} {
  set text [gbw_capture report_checks -from $from_port -${edge}_to $to_port -path_delay max \
              -format full -fields {cap slew input_pin} -digits 6]
  lappend reports $edge "report_checks -from $gbw_from -${edge}_to $gbw_to -path_delay max\
 -format full -fields {cap slew input_pin} -digits 6" $text
}
set arrival_text [gbw_capture report_arrival $to_port -report_variance -digits 6]

puts "GBW begin time_path"
puts "GBW units time ns capacitance pF"
puts "GBW pocv mode $sta_pocv_mode quantile $sta_pocv_quantile"
puts "GBW path from $gbw_from to $gbw_to"
foreach { edge cmd text } $reports {
  puts "# $cmd"
  puts "GBW begin report_checks $edge"
  puts -nonewline $text
  puts "GBW end report_checks $edge"
}
puts "# report_arrival $gbw_to -report_variance -digits 6"
puts "GBW begin report_arrival"
puts -nonewline $arrival_text
puts "GBW end report_arrival"
puts "GBW end time_path"
