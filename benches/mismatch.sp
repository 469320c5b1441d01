araqsel mismatch: output offsets and the gain, timing and offset of every sampling path, phase generator RTL in d_cosim
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel_analog.spice
.include $ROOT/benches/cosim/araqsel_phase_gen_cosim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/clock_rtl.sp
.include $ROOT/benches/next_stage.sp
.include $ROOT/benches/stimulus.sp

XLOGIC vddd 0 clk rst_n sel
+ az_i trk_i_pi trk_i_ni trk_i_pq trk_i_nq hld_i sh_i bp_a bp_b trk_a_p trk_a_n trk_b_p trk_b_n
+ hld_a hld_b sh_q mux_i mux_a mux_b cm1 cm2 iq frame
+ araqsel_phase_gen_cosim vdd={vdd}
XANALOG vdda 0 iip iin qip qin outp outn vcm ibias trim0 trim1 trim2 trim3
+ az_i trk_i_pi trk_i_ni trk_i_pq trk_i_nq hld_i sh_i
+ bp_a bp_b trk_a_p trk_a_n trk_b_p trk_b_n hld_a hld_b sh_q
+ mux_i mux_a mux_b cm1 cm2
+ araqsel_analog

* the output is read at the macro's pins, ahead of the next stage's own mismatch
BOUTD outd 0 v=v(outp)-v(outn)

* A step longer than the 1 ns delay of the d_cosim outputs can end on a clock event that the
* step control then rejects, which Icarus can't undo ("time reversal"), so steps stay within 1 ns.
.option klu
.tran 1n {fit_end} 0 1n

.control
set num_threads=1
save v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd) v(vcm)
run
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd) v(vcm)
.endc
.end
