araqsel dqs: wanted then image tone, 32-sample coherent records, phase generator RTL in d_cosim
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel_analog.spice
.include $ROOT/benches/cosim/araqsel_phase_gen_cosim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/clock_rtl.sp
.include $ROOT/benches/next_stage.sp

.param sel=0
* source common mode against VCM, moved by the design-review runs
.param cmshift=0
.param vsrc={vcm0+cmshift}
.param amp=0.2
.param fin=937.5k
.param qsign={1-2*sel}
* wanted record, flip of the q tone, image record
* The wanted record starts at 1.6 us, once VCM and both OTA output common modes are within
* 1 mV of their final levels (1.49 us after reset release at the slow corner, make reset), and
* at a zero of the q tone's sine. The record lasts three tone periods, so the flip, a 1 ns ramp
* of the q tone's sign, starts at a zero too.
.param twanted={1.5/fin}
.param tflip={twanted+3.2u}
.param timage={tflip+0.2u}
.param tend={timage+3.2u}
.param edge=1n
.func qflip(t) {1-2*min(max((t-tflip)/edge, 0), 1)}

* quadrature tone through 1 kohm per side
BIIP siip 0 v=vsrc+amp*cos(2*pi*fin*time)
BIIN siin 0 v=vsrc-amp*cos(2*pi*fin*time)
BQIP sqip 0 v=vsrc+amp*qsign*qflip(time)*sin(2*pi*fin*time)
BQIN sqin 0 v=vsrc-amp*qsign*qflip(time)*sin(2*pi*fin*time)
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

* records for the post; the output is read at the macro's pins, ahead of the next stage's own charge injection
BOUTD outd 0 v=v(outp)-v(outn)
BIND ind 0 v=v(siip)-v(siin)
BQND qnd 0 v=v(sqip)-v(sqin)
BWINDOW window 0 v=((time>=twanted) && (time<tflip)) ? 1 : (((time>=timage) && (time<tend)) ? 2 : 0)

.option klu
.tran 1n {tend+0.15u} 0 1n

.control
set num_threads=1
save v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd)
run
set wr_singlescale
set wr_vecnames
wrdata dqs.dat v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd)
.endc
.end
