# Synthesis of havring_logic onto sg13g2_stdcell

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set sources {
    clock_gate wrap_counter phase_sampler ring_window band_search trim_divider slip_detector
    lock_detector backstop freq_monitor apb_regs sequencer havring_logic
}
set here [file dirname [info script]]

# Read the cells and the RTL
yosys read_liberty -lib $liberty
set files {}
foreach name $sources { lappend files $here/$name.sv }
yosys read_slang {*}$files --top havring_logic

# Map onto the standard cells
yosys synth -top havring_logic -flatten
yosys check -assert
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys check -assert
yosys tee -o [expr {[info exists ::env(SYNTH_STAT)] ? $::env(SYNTH_STAT) : "/dev/null"}] stat -liberty $liberty
