# Power of the routed controller with the tt Liberty (1.8 V, 25 C) while it converts
foreach name {RESULTS_DIR TT_LIB OSC1_PERIOD_NS OSC2_PERIOD_NS ACTIVITY_VCD} {
  if { ![info exists ::env($name)] } {
    error "environment variable $name is not set"
  }
}

read_liberty $::env(TT_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Clocks at their converting rates. The clock nets are costed from these periods, as if the
# oscillators ran through the whole dump; they stop only for the few CLK cycles before RUN rises.
create_clock -name CLK -period 1000 [get_ports CLK]
create_clock -name OSC1 -period $::env(OSC1_PERIOD_NS) [get_ports OSC1]
create_clock -name OSC2 -period $::env(OSC2_PERIOD_NS) [get_ports OSC2]
set_clock_groups -asynchronous -group CLK -group OSC1 -group OSC2
set_propagated_clock [all_clocks]

# every pin's toggles over one conversion of the routed netlist
read_vcd -scope power_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation

report_power -digits 6
