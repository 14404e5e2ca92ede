# Sequencer synthesis onto the sg13g2 standard cells
set source  $::env(RTL_SOURCE)
set liberty $::env(RTL_LIBERTY)
set json    $::env(RTL_JSON)
set verilog $::env(RTL_VERILOG)

# Read
yosys read_liberty -lib $liberty
yosys read_slang $source --top napwell_sequencer
yosys hierarchy -check -top napwell_sequencer

# Generic synthesis
# We keep the hand-picked binary state code (-nofsm), because a one-hot
# recode costs two more flip-flops of retention leakage.
yosys synth -top napwell_sequencer -flatten -nofsm

# Technology mapping
yosys dfflibmap -liberty $liberty
yosys opt

# Once the set flops are mapped to reset flops with inverted data, READY and
# the clamp register are the same flop. Merge them to save its leakage.
yosys opt_merge -share_all
yosys abc -liberty $liberty
yosys opt_clean -purge

# Ties and port buffers
# WL_CLAMP and PRE_FORCE (and the two sleep outputs) share one driver, so
# each pair gets a buffer to keep every port on its own net.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys insbuf -buf sg13g2_buf_1 A X o:*
yosys opt_clean -purge

# Checks and output
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr $verilog
yosys write_json $json
