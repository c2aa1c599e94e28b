# sequencer synthesis onto sg13g2_stdcell (typical library)
yosys -import

set liberty $::env(STDLIB)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     $::env(OUT)

read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/bosun_sequencer.sv --top bosun_sequencer

synth -top bosun_sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr $out/bosun_sequencer.v
write_json $out/bosun_sequencer.json
