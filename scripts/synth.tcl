# Yosys synthesis of the sequencer onto sg13g2_stdcell, run as: yosys -c scripts/synth.tcl

set liberty $::env(LIBERTY)
set out_dir $::env(OUT_DIR)

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer --best-effort-hierarchy
yosys hierarchy -check -top sequencer
yosys synth -top sequencer

# Flip-flops and gates from the kit; no delay cells or signal holders
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use sg13g2_dlygate4sd1_1 -dont_use sg13g2_dlygate4sd2_1 -dont_use sg13g2_dlygate4sd3_1 -dont_use sg13g2_sighold

# dfflibmap puts an inverter on every falling-edge clock, the same as the stage's own D inverter
yosys opt_merge -share_all
yosys opt_clean -purge

# The ordering gates close a loop on purpose, so the design is checked before it is flattened
yosys check -assert
yosys setattr -mod -unset keep_hierarchy
yosys flatten
yosys opt_clean -purge

# Constants from tie cells and a buffer wherever a port would alias another net
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys splitnets -ports
yosys opt_clean -purge

# 42 cells, 14 of them flip-flops
yosys select -assert-max 42 sequencer/t:*
yosys select -assert-max 14 sequencer/t:sg13g2_df*
yosys tee -q -o $out_dir/sequencer.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out_dir/sequencer.v
