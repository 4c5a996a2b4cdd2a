# Yosys synthesis of the sequencer to SG13G2 standard cells, run by the sequencer-spice target
yosys -import

set rtl $::env(SEQUENCER_RTL)
set liberty $::env(SEQUENCER_LIBERTY)
set out $::env(SEQUENCER_BUILD)

# Cells the stock flow keeps out of synthesis
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top sar_logic
synth -top sar_logic -flatten

# Flip-flops, then logic
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Constants through tie cells, and no assign statements left
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert

tee -o $out/synth_stat.txt stat -liberty $liberty
write_json $out/sar_logic_synth.json
write_verilog -noattr -noexpr -nohex -nodec $out/sar_logic_synth.v
