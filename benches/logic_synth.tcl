yosys -import

foreach name {PDK_ROOT LOGIC_RTL LOGIC_NETLIST LOGIC_STAT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "logic_synth: $name is not set"
  }
}
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $lib
read_slang $::env(LOGIC_RTL) --top warlume_cal
hierarchy -check -top warlume_cal
synth -top warlume_cal -flatten

# the power-domain and probe cells have no place in this block
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
select -assert-none {t:$*}
tee -o $::env(LOGIC_STAT) stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(LOGIC_NETLIST)
