yosys -import

set liberty $::env(LIBERTY)
set output  $::env(OUTPUT)

# cells the stock flow keeps out of synthesis
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

read_liberty -lib $liberty
read_slang $::env(SOURCE)
hierarchy -check -top sar_logic
synth -top sar_logic -flatten

dfflibmap -liberty $liberty {*}$dont_use_args
opt -purge
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

splitnets
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

tee -o $output.stat stat -liberty $liberty
write_json $output.json
write_verilog -noattr -noexpr $output.v
