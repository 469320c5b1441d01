araqsel core: path gains of every sampling path from dc levels, phase generator RTL in d_cosim
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel_analog.spice
.include $ROOT/benches/cosim/araqsel_phase_gen_cosim.spice

.param sel=0
.param vcm0={0.55*vdd}
.param level=0.3
.param edge=1n
* clock edges of the source; tick 0 of the first sample starts at the fifth edge after reset release
.param tclk=2n
.param tick=6.25n
.param period={16*tick}
.param tick0={tclk+5*tick}
* The first period after reset is sample 1, so period k holds sample k+1 mod 4. The frames
* begin once VCM has recovered from reset (about 2 us at the slow corner). OTA Q keeps a
* trace of its previous sample, so an idle period separates the frames.
.param first=19
.param frame_i={tick0+first*period}
.param frame_q={frame_i+5*period}
.param frame_none={frame_q+5*period}
.param tend={frame_none+4*period+5*tick}
* inputs move in tick 6, when every selector is open
.param step_i={frame_i-period+6*tick}
.param step_i_off={frame_i+3*period+6*tick}
.param step_q={frame_q-period+6*tick}
.param step_q_off={frame_q+3*period+6*tick}

* supplies: macro apart from the testbench's own drivers
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vdd}
VBENCH vbench 0 {vdd}
VVCMB vcmb 0 {vcm0}

* clock, reset and select through kit cells
VCLKSRC clk_src 0 pulse({vdd} 0 {tclk} 0.1n 0.1n {tick/2-0.1n} {tick})
XCLK clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__inv_2
VRSTSRC rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
XRST rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
VSELSRC sel_src 0 {sel*vdd}
XSEL sel_src 0 0 vbench vbench sel sky130_fd_sc_hd__buf_2

* static trim at mid-range
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 {vdd}
VIBIAS ibias 0 {vdd/2}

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

* next stage: transmission gate and 0.5 pF per side, open at the start of ticks 12 and 4
VSCLKSRC sclk_src 0 pulse(0 {vdd} {tick0+7*tick-0.05n} 0.1n 0.1n {5*tick-0.1n} {8*tick})
XSCLKB sclk_src 0 0 vbench vbench sclk_b sky130_fd_sc_hd__inv_2
XSCLK sclk_b 0 0 vbench vbench sclk sky130_fd_sc_hd__inv_2
XSNP outp sclk sp 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSPP outp sclk_b sp vbench sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSNN outn sclk sn 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSPN outn sclk_b sn vbench sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCSP1 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP2 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP3 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP4 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN1 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN2 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN3 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN4 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* loads of the framing outputs and the vcm pin
CIQ iq 0 20f
CFRAME frame 0 20f
CVCM vcm 0 50f

* records for the post; the window numbers the frames 1 (I pins), 2 (Q pins) and 3 (none)
BIND ind 0 v=v(siip)-v(siin)
BQND qnd 0 v=v(sqip)-v(sqin)
BWINDOW window 0 v=((time>=frame_i) && (time<frame_i+4*period)) ? 1 : (((time>=frame_q) && (time<frame_q+4*period)) ? 2 : (((time>=frame_none) && (time<frame_none+4*period)) ? 3 : 0))

* The print step of .tran is also ngspice's largest time step unless a larger one is given,
* so the fourth argument lifts that limit. The clock edges still set breakpoints every tick.
.option klu
.tran 1n {tend} 0 {tend}

.control
set num_threads=1
save v(sclk) v(outp) v(outn) v(iq) v(frame) v(window) v(ind) v(qnd) v(vcm)
run
set wr_singlescale
set wr_vecnames
wrdata core.dat v(sclk) v(outp)-v(outn) v(iq) v(frame) v(window) v(ind) v(qnd) v(vcm) v(outp) v(outn)
.endc
.end
