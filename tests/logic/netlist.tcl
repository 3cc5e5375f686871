yosys -import

# the logic bench's own synthesis, written to the folder in NETLIST_DIR
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set folder $::env(NETLIST_DIR)
file mkdir $folder

# the clock gates instantiate the kit's cell under SYNTHESIS, read here as a black box
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/daltrim_ctrl.sv
synth -top daltrim_ctrl -flatten

# no latches, and no combinational loops, which read_slang makes of some incomplete assignments
select -assert-none {t:$*latch* t:$_DLATCH* t:$_SR_*}
check -assert

# map to the kit's cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# every cell from the library
select -assert-none {t:$*}
select -assert-none {t:sg13g2_dl*}

tee -o $folder/daltrim_ctrl.stat stat -liberty $liberty
write_verilog -noattr $folder/daltrim_ctrl.v
