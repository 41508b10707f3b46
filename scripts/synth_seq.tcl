# pulvid sequencer synthesis

yosys -import
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq

# read and synthesise
read_slang rtl/pulvid_seq.sv
synth -top pulvid_seq -flatten

# map onto kit cells
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# short names and a cell report
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*
tee -o $out/cells.txt stat -liberty $liberty
write_verilog -noattr $out/pulvid_seq.v

# declare kit cells in their SPICE port order
read_verilog -lib $out/sg13g2_boxes.v
hierarchy -top pulvid_seq

# wire every cell to the supply ports
yosys cd pulvid_seq
add -input DVDD 1
add -input VSS 1
tee -q -o $out/cells.list select -list t:sg13g2_*
set handle [open $out/cells.list]
foreach name [split [read $handle] "\n"] {
    set cell [lindex [split $name /] end]
    if {$cell eq ""} continue
    connect -port $cell VDD DVDD
    connect -port $cell VSS VSS
}
close $handle
yosys cd ..

# write the subcircuit, not a top-level deck
setattr -mod -unset top pulvid_seq
write_spice $out/pulvid_seq.spice.new
