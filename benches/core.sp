araqsel core: path gains of every sampling path from dc levels, phase generator RTL in d_cosim
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel_analog.spice
.include $ROOT/benches/cosim/araqsel_phase_gen_cosim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/clock_rtl.sp
.include $ROOT/benches/next_stage.sp

.param sel=0
.param level=0.3
.param edge=1n
.param period={16*tick}
* Period k holds sample k. The frames begin at period 11, once VCM and both OTA output common
* modes are within 1 mV of their final levels (1.49 us after reset release at the slow corner,
* make reset). OTA Q keeps a trace of its previous sample, so an idle period separates the frames.
.param first=11
.param frame_i={tick0+first*period}
.param frame_q={frame_i+5*period}
.param frame_none={frame_q+5*period}
.param tend={frame_none+4*period+5*tick}
* Inputs move in tick 8, while both channels hold. A move in tick 6 would reach the bank
* that has just sampled, whose plates float until its hold starts in tick 7.
.param step_i={frame_i-period+8*tick}
.param step_i_off={frame_i+3*period+8*tick}
.param step_q={frame_q-period+8*tick}
.param step_q_off={frame_q+3*period+8*tick}

* dc levels through 1 kohm per side: I pins, then Q pins, then none
VSIIP siip 0 pwl(0 {vcm0} {step_i} {vcm0} {step_i+edge} {vcm0+level/2} {step_i_off} {vcm0+level/2} {step_i_off+edge} {vcm0})
VSIIN siin 0 pwl(0 {vcm0} {step_i} {vcm0} {step_i+edge} {vcm0-level/2} {step_i_off} {vcm0-level/2} {step_i_off+edge} {vcm0})
VSQIP sqip 0 pwl(0 {vcm0} {step_q} {vcm0} {step_q+edge} {vcm0+level/2} {step_q_off} {vcm0+level/2} {step_q_off+edge} {vcm0})
VSQIN sqin 0 pwl(0 {vcm0} {step_q} {vcm0} {step_q+edge} {vcm0-level/2} {step_q_off} {vcm0-level/2} {step_q_off+edge} {vcm0})
RIIP siip iip 1k
RIIN siin iin 1k
RQIP sqip qip 1k
RQIN sqin qin 1k

XLOGIC vddd 0 clk rst_n sel
+ az_i trk_i_pi trk_i_ni trk_i_pq trk_i_nq hld_i sh_i bp_a bp_b trk_a_p trk_a_n trk_b_p trk_b_n
+ hld_a hld_b sh_q mux_i mux_a mux_b cm1 cm2 iq frame
+ araqsel_phase_gen_cosim vdd={vdd}
XANALOG vdda 0 iip iin qip qin outp outn vcm ibias trim0 trim1 trim2 trim3
+ az_i trk_i_pi trk_i_ni trk_i_pq trk_i_nq hld_i sh_i
+ bp_a bp_b trk_a_p trk_a_n trk_b_p trk_b_n hld_a hld_b sh_q
+ mux_i mux_a mux_b cm1 cm2
+ araqsel_analog

* records for the post; the window numbers the frames 1 (I pins), 2 (Q pins) and 3 (none)
BIND ind 0 v=v(siip)-v(siin)
BQND qnd 0 v=v(sqip)-v(sqin)
BWINDOW window 0 v=((time>=frame_i) && (time<frame_i+4*period)) ? 1 : (((time>=frame_q) && (time<frame_q+4*period)) ? 2 : (((time>=frame_none) && (time<frame_none+4*period)) ? 3 : 0))

* A step longer than the 1 ns delay of the d_cosim outputs can end on a clock event that the
* step control then rejects, which Icarus can't undo ("time reversal"), so steps stay within 1 ns.
.option klu
.tran 1n {tend} 0 1n

.control
set num_threads=1
save v(sclk) v(outp) v(outn) v(iq) v(frame) v(window) v(ind) v(qnd) v(vcm)
run
set wr_singlescale
set wr_vecnames
wrdata core.dat v(sclk) v(outp)-v(outn) v(iq) v(frame) v(window) v(ind) v(qnd) v(vcm) v(outp) v(outn)
.endc
.end
