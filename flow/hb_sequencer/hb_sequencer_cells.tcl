# hb_sequencer cell netlist

yosys -import

set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}

# read the RTL and the kit's typical cells
read_liberty -lib $::env(SEQ_LIB)
read_slang --top hb_sequencer $::env(SEQ_RTL)
synth -top hb_sequencer -flatten

# map the clock-gate latch as the flow's platform does, then flip-flops and logic
techmap -map $::env(SEQ_LATCH_MAP)
dfflibmap -liberty $::env(SEQ_LIB) {*}$dont_use_args
opt
setundef -zero
abc -liberty $::env(SEQ_LIB) {*}$dont_use_args
splitnets
opt_clean -purge

# tie constants and buffer pass-through ports
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

check -assert -mapped
stat -liberty $::env(SEQ_LIB)
write_verilog -noattr -nohex -nodec $::env(SEQ_OUT)
