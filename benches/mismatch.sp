araqsel mismatch: untrimmed output offset of both channels, phase generator RTL in d_cosim
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel_analog.spice
.include $ROOT/benches/cosim/araqsel_phase_gen_cosim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/next_stage.sp

.param sel=0
.param tstart=0.4u
.param tend=1.2u

* inputs at the common mode through 1 kohm per side
RIIP vcmb iip 1k
RIIN vcmb iin 1k
RQIP vcmb qip 1k
RQIN vcmb qin 1k

XLOGIC vddd 0 clk rst_n sel
+ az_i trk_i_pi trk_i_ni trk_i_pq trk_i_nq hld_i sh_i bp_a bp_b trk_a_p trk_a_n trk_b_p trk_b_n
+ hld_a hld_b sh_q mux_i mux_a mux_b cm1 cm2 iq frame
+ araqsel_phase_gen_cosim vdd={vdd}
XANALOG vdda 0 iip iin qip qin outp outn vcm ibias trim0 trim1 trim2 trim3
+ az_i trk_i_pi trk_i_ni trk_i_pq trk_i_nq hld_i sh_i
+ bp_a bp_b trk_a_p trk_a_n trk_b_p trk_b_n hld_a hld_b sh_q
+ mux_i mux_a mux_b cm1 cm2
+ araqsel_analog

* records for the post; the output is read at the multiplexer, ahead of the next stage's own mismatch
BOUTD outd 0 v=v(outp)-v(outn)
BWINDOW window 0 v=((time>=tstart) && (time<tend)) ? 1 : 0

.option klu
.tran 1n {tend+0.15u}

.control
set num_threads=1
save v(sclk) v(outd) v(iq) v(frame) v(window)
run
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat v(sclk) v(outd) v(iq) v(frame) v(window)
.endc
.end
