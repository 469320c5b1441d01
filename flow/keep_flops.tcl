# Keep every flop, as rtl/synth.tcl does, so that iq, hld_i and cm2, which
# share one decode, stay on flops of their own.
yosys proc
setattr -set keep 1 {t:$adff} {t:$dff}
