yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/rtl/araqsel_phase_gen.v

# cells whose netlists are not plain static cmos, or that only add delay
set avoid {*lpflow* *probe* *clkdly* *dlygate* *dlymetal* *macro_sparecell* *dl[rx]* *sdf* *sedf* *edf*}
set dont_use {}
foreach pattern $avoid {
    lappend dont_use -dont_use $pattern
}

# read
read_liberty -lib $liberty
read_verilog -sv rtl/araqsel_phase_gen.sv
hierarchy -check -top araqsel_phase_gen

# Mark every flop keep so that opt_merge leaves iq and hld_i, which share a
# decode, on flops of their own.
yosys proc
setattr -set keep 1 {t:$adff} {t:$dff}

# generic synthesis
synth -top araqsel_phase_gen -flatten
opt -purge

# map to the kit
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge

check -assert
tee -o build/rtl/araqsel_phase_gen.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
