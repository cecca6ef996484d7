# Sequencer synthesis

yosys -import

set ::env(TMPDIR) /tmp

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build rtl]
set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
file mkdir $build

# read design
read_liberty -lib $library
read_slang [file join $root rtl hs_seq.sv] --top hs_seq
hierarchy -check -top hs_seq

# elaborate and optimise
synth -top hs_seq -flatten

# refuse inferred latches
# The side latch is a kit cell placed by hand, so nothing else may be one.
select -assert-none {t:$_DLATCH_*} {t:$dlatch} {t:$adlatch}

# map to sg13g2 cells
dfflibmap -liberty $library -dont_use *sdf* -dont_use *sighold*
abc -liberty $library -dont_use *sdf* -dont_use *dly*
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# check mapping
check -assert
select -assert-none {t:$_*} {t:$*}
tee -o [file join $build hs_seq.stat] stat -liberty $library

write_verilog -noattr -noexpr [file join $build hs_seq.v]
