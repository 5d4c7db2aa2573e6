# Synthesise the phase generator onto sg13g2_stdcell
yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_verilog -sv logic/phasegen.sv
synth -top phasegen -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
autoname
tee -o build/phasegen/stat.txt stat -liberty $liberty
write_verilog -noattr build/phasegen/phasegen.v
write_json build/phasegen/phasegen.json
