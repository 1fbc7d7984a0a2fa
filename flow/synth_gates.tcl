# hanoc_ctrl mapped onto sky130_fd_sc_hd at tt, written with named connections
yosys -import

foreach name {HANOC_RTL HANOC_LIB HANOC_GATES} {
  if { ![info exists ::env($name)] } {
    error "environment variable $name is not set"
  }
}
set liberty $::env(HANOC_LIB)
set dont_use {-dont_use *probe* -dont_use *lpflow* -dont_use *clkdlybuf* -dont_use *clkbuf*}

# cell views, so that check knows which pins drive
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top hanoc_ctrl $::env(HANOC_RTL)
hierarchy -check -top hanoc_ctrl
synth -top hanoc_ctrl -flatten

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Constants come from tie cells, and every net gets one name
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
opt_clean -purge
check -assert -mapped
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $::env(HANOC_GATES)
