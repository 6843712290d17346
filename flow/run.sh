#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/mrss_control/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
columns=$(sed -n 's/^export COLUMNS = \([0-9]*\)$/\1/p' flow/config.mk)
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

rm -rf "$work"
mkdir -p "$work"

# ACTIVITY
# One line of the logic bench at the flow's own column count.
python3 benches/logic.py activity "$work/activity.vcd" "$columns"

# STOCK FLOW
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  exit 1
fi
echo "flow seconds $(( $(date +%s) - start ))" > "$work/time.rpt"

# TIMING AND POWER
# Each corner is read alone, with the routed parasitics: setup at the slow
# corner, hold at the fast one, power at the typical one.
cat > "$work/figures.tcl" <<'TCL'
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
puts "clock gates [llength [get_cells -filter {ref_name =~ *dlclkp*} *]]"
puts "registers [llength [all_registers -edge_triggered]]"

# RTL NAMES ON THE NETLIST
# read_vcd finds pins by name, and the bench names RTL nets. Each routed net
# is traced back through buffers and inverters to an RTL net or a register,
# and its pins are listed under that name for the pin-named dump.
proc rtl_source {net depth} {
  global rtl
  set name [get_full_name $net]
  if {[dict exists $rtl $name]} { return [list $name 0] }
  set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $drivers] != 1 || $depth > 30} { return {} }
  set cell [get_cells -of_objects $drivers]
  set master [get_property $cell ref_name]
  set input [get_nets -quiet -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  if {[regexp {__(clk)?(buf|dlygate|dlybuf|dlymetal)} $master]} {
    return [rtl_source $input [expr {$depth + 1}]]
  }
  if {[regexp {__(clk)?inv_} $master]} {
    set source [rtl_source $input [expr {$depth + 1}]]
    if {$source eq {}} { return {} }
    return [list [lindex $source 0] [expr {1 - [lindex $source 1]}]]
  }
  if {[regexp {^(.*)\$_} [get_full_name $cell] -> register] && [dict exists $rtl $register]} {
    return [list $register [expr {[get_property $drivers lib_pin_name] eq "Q_N"}]]
  }
  return {}
}

switch $::env(REPORT) {
  setup { report_worst_slack -max -digits 3 }
  hold { report_worst_slack -min -digits 3 }
  map {
    set rtl [dict create]
    set names [open $::env(NAMES)]
    foreach name [split [read $names] "\n"] { if {$name ne ""} { dict set rtl $name 1 } }
    close $names
    set map [open $::env(MAP) w]
    foreach net [get_nets *] {
      set source [rtl_source $net 0]
      if {$source eq {}} { continue }
      foreach pin [get_pins -quiet -of_objects $net] { puts $map "[get_full_name $pin] [join $source]" }
      foreach port [get_ports -quiet -of_objects $net] { puts $map "[get_full_name $port] [join $source]" }
    }
    close $map
  }
  power {
    read_vcd -scope mrss_bench/dut $::env(ACTIVITY)
    report_activity_annotation
    set gates [get_cells -filter {ref_name =~ *dlclkp*} *]
    set gate_clocks [concat [get_pins -of_objects $gates -filter {lib_pin_name == CLK}] \
                       [get_pins -of_objects $gates -filter {lib_pin_name == GCLK}]]
    foreach {group pins} [list register_clock [all_registers -edge_triggered -clock_pins] \
                            register_output [all_registers -edge_triggered -output_pins] \
                            gate_clock $gate_clocks] {
      set origins [dict create vcd 0 clock 0]
      foreach pin $pins { dict incr origins [lindex [get_property $pin activity] 2] }
      puts "$group pins [llength $pins] vcd [dict get $origins vcd] clock [dict get $origins clock]"
    }
    report_power -digits 9
  }
}
TCL

figures() {
  REPORT=$1 LIBERTY=$liberty/sky130_fd_sc_hd__$2.lib RESULTS=$results NAMES=$work/names.txt \
    MAP=$work/pins.map ACTIVITY=$work/pins.vcd \
    openroad -no_init -no_splash -exit "$work/figures.tcl" > "$work/$1.rpt" 2>&1
}

figures setup ss_100C_1v60
figures hold ff_n40C_1v95
python3 benches/logic.py names "$work/activity.vcd" > "$work/names.txt"
figures map tt_025C_1v80
python3 benches/logic.py pins "$work/activity.vcd" "$work/pins.map" "$work/pins.vcd"
figures power tt_025C_1v80
echo "columns $columns" >> "$work/power.rpt"
