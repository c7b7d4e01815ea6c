# Maps cfgreg16 onto the library and the kit's hd cells: yosys -c block/synth.tcl
# The library's Liberty, the kit's Liberty and the output netlist come from the environment:
# BITCALM_LIBERTY, KIT_LIBERTY and MAPPED, as the Makefile sets them.
yosys -import

foreach name {BITCALM_LIBERTY KIT_LIBERTY MAPPED} {
    if {![info exists ::env($name)]} {
        puts stderr "synth.tcl: $name is not set"
        exit 1
    }
}
set library $::env(BITCALM_LIBERTY)
set kit $::env(KIT_LIBERTY)

read_liberty -lib $library
read_liberty -lib $kit
read_slang block/cfgreg16.v --top cfgreg16 --keep-hierarchy
hierarchy -check -top cfgreg16

# generic logic, with the hold muxes kept out of enable flops
yosys proc
tribuf
opt
techmap
opt
dfflegalize -cell {$_DFF_P_} 01
opt_clean

# the library's own cells: muxes and three-state drivers, then each register module's flop
techmap -map block/techmap.v
dfflibmap -liberty $library -dont_use bcr_dfftg_1 cfgreg16_shift*
dfflibmap -liberty $library -dont_use bcr_dffcg_1 cfgreg16_control*

# the rest onto hd cells
flatten
abc -liberty $kit -dont_use *mux2* -dont_use *einvp* -dont_use *ebufn* -dont_use *dfxtp* -dont_use *dlxtp*
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
# each rdata bit is driven by four bcr_einvp_1, which check reports as conflicting drivers;
# the mapping test holds the bus to exactly that
check -mapped
stat -liberty $library -liberty $kit
write_verilog -noattr -noexpr -nohex -nodec $::env(MAPPED)
