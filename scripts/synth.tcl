yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/gr_sar.sv
read_liberty -lib $lib
synth -top gr_sar -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
tee -o build/synth/gr_sar.stat stat -liberty $lib
write_json build/synth/gr_sar.json
