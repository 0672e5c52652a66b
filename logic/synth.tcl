# ============================================================================
# synth.tcl  Yosys check of pll_ctrl on sky130_fd_sc_hd
# ============================================================================

yosys -import

set liberty $::env(LIBERTY)
set sources {
    pll_ctrl_pkg.sv pll_ctrl_sync.sv pll_ctrl_refmon.sv pll_ctrl_count.sv pll_ctrl_search.sv
    pll_ctrl_lock.sv pll_ctrl_sar.sv pll_ctrl_regs.sv pll_ctrl_seq.sv pll_ctrl.sv
}

read_liberty -lib $liberty
read_slang {*}[lmap source $sources {string cat logic/ $source}] --top pll_ctrl
synth -top pll_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
opt_clean
check -assert
tee -o build/logic/synth_stat.txt stat -liberty $liberty
