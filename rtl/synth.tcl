# Yosys synthesis of tx_digital on the kit's standard cells (yosys -c rtl/synth.tcl)
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set sources {rtl/zqcal.sv rtl/seq.sv rtl/regs.sv rtl/deemph_decode.sv rtl/prbs_gen.sv rtl/prbs_chk.sv
             rtl/ser16to8.sv rtl/tx_digital.sv}
file mkdir build/synth

read_slang {*}$sources --top tx_digital
read_liberty -lib $liberty
synth -top tx_digital -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert
tee -o build/synth/tx_digital.stat stat -liberty $liberty
write_verilog -noattr build/synth/tx_digital.v
