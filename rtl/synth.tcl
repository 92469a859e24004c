set liberty $::env(LIBERTY)
set out_dir $::env(OUT_DIR)
set source [file join [file dirname [info script]] gain_decoder.sv]

# READ
yosys read_liberty -lib $liberty
yosys read_slang $source

# MAP TO KIT CELLS
yosys synth -top gain_decoder -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# POWER-DOWN DRIVERS
# PD and PD_B drive the gates of the analog power-down switches, a few hundred fF in all, so
# each gets a drive-2 cell of its own: abc's inverter on PD is resized, and PD_B, which
# synthesis leaves as EN itself, gets a buffer (a port cannot share its net with another).
# On 300 fF their 10 to 90 % edges take 0.7 to 0.9 ns at tt and 1.1 to 1.4 ns at ss, 125 C,
# 1.08 V, and twice that on 600 fF, the cells' Liberty limit.
yosys select -assert-count 1 w:PD %ci1 t:sg13g2_inv_1 %i
yosys chtype -set sg13g2_inv_2 w:PD %ci1 t:sg13g2_inv_1 %i
yosys insbuf -buf sg13g2_buf_2 A X
yosys select -assert-count 1 w:PD_B %ci1 t:sg13g2_buf_2 %i
yosys select -assert-count 1 t:sg13g2_buf_2

# Instances and nets take names from the pins they drive, so that no private $-name
# reaches SPICE, where a $ after a blank starts a comment.
yosys autoname
yosys check -assert

# WRITE
yosys tee -o [file join $out_dir gain_decoder.stat] stat -liberty $liberty
yosys write_json [file join $out_dir gain_decoder.json]
yosys write_verilog -noattr [file join $out_dir gain_decoder.v]
