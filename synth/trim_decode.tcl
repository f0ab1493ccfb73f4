yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# cell directions for check and insbuf
read_liberty -lib $liberty

read_slang rtl/trim_decode.sv
hierarchy -check -top trim_decode
synth -flatten -top trim_decode

# map to kit cells
abc -liberty $liberty
opt_clean -purge

# A constant left by a later edit must become a tie cell, because write_cdl turns a bare 1'b1 into a floating node.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

check -assert
stat -liberty $liberty

file mkdir build/logic
write_verilog -noattr -noexpr build/logic/trim_decode.v
