current_design hanoc_ctrl

# CLK from the SoC, at its fastest
set clk_period 1000
create_clock -name CLK -period $clk_period [get_ports CLK]

# The oscillators
# In the 1 to 30 pF range the fastest period at the fast corner is 0.5809 us, at 1 pF
# (period_1p_us of the linearity bench on the extracted core, signoff sim signoff/hanoc.toml
# linearity --corner fast, uncommitted work on cac02b0). We time both oscillators at 100 ns, a
# margin of 5.8 times, so that an open sensor is covered too. Its swapped count at fast is 2.21
# times OPEN's threshold of 12 M (open_sensor_count, run E at b1992f3, extracted), which puts
# OSC2's period near 140 ns.
set osc_period 100
create_clock -name OSC1 -period $osc_period [get_ports OSC1]
create_clock -name OSC2 -period $osc_period [get_ports OSC2]

# The domains meet only through two-flop synchronisers and counts that are read while static
set_clock_groups -asynchronous -group CLK -group OSC1 -group OSC2

# START, TEST and M_SEL come from SoC logic on CLK, and the results go back to it
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock CLK [get_ports {RST_N START TEST M_SEL[*]}]
set_output_delay $io_delay -clock CLK [get_ports {RUN SWAP BUSY DONE SWAPPED OVF OPEN TIMEOUT COUNT[*] COUNT_B[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
