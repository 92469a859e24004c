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

# Instances and nets take names from the pins they drive, so that no private $-name
# reaches SPICE, where a $ after a blank starts a comment.
yosys autoname
yosys check -assert

# WRITE
yosys tee -o [file join $out_dir gain_decoder.stat] stat -liberty $liberty
yosys write_json [file join $out_dir gain_decoder.json]
yosys write_verilog -noattr [file join $out_dir gain_decoder.v]
