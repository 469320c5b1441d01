araqsel settling: I and Q slots after a 0.76 V step on the next stage, phase generator RTL in d_cosim
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel_analog.spice
.include $ROOT/benches/cosim/araqsel_phase_gen_cosim.spice
.include $ROOT/benches/next_stage.sp
.include $ROOT/benches/clock_rtl.sp

* With SEL 1 and I = -Q at full scale, every output slot of sample 0 is the opposite of the
* slot before it, so the next stage holds -0.38 V when the I slot opens and +0.38 V when the
* Q slot opens.
.param sel=1
.param vcm0={0.55*vdd}
.param level=0.38
* Clock edges rise at tclk + k tick and reset is released before edge k = 3. Two edges release
* the synchroniser and 64 ticks of common-mode refresh follow, so edge k = 68 starts tick 0 of
* sample 0.
.param tclk=2n
.param tick=6.25n
.param period={16*tick}
.param tick0={tclk+68*tick}
* Period 12 holds sample 0 and starts 1.61 us after reset release, once VCM and both OTA
* output common modes are within 1 mV of their final levels (1.29 us after release at tt,
* 1.49 us at slow and 1.29 us at fast, from the reset bench).
.param step_period=12
.param tstart={tick0+step_period*period}
* The clock stops high for 40 ticks just after the edge that opens each slot's sampling tick,
* so the phases stay put and the output settles fully, and then runs on. A pause of a whole
* number of next-stage periods keeps the next stage in step with the phase generator.
.param pause={40*tick}
.param freeze_i={tstart+12*tick+1.5n}
.param resume={freeze_i+pause}
.param freeze_q={tstart+20*tick+1.5n+pause}
.param tend={freeze_q+pause}

* supplies: macro apart from the testbench's own drivers
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vdd}
VBENCH vbench 0 {vdd}
VVCMB vcmb 0 {vcm0}

* clock held high in each pause
* The free-running clock of clock_rtl.sp is or-ed with the pause, which rises and falls only
* while the clock is high, so no edge is cut short.
VPAUSE pause 0 pwl(0 0 {freeze_i} 0 {freeze_i+0.1n} {vdd} {resume} {vdd} {resume+0.1n} 0
+ {freeze_q} 0 {freeze_q+0.1n} {vdd})
.model pause_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model clock_hold d_or(rise_delay=1p fall_delay=1p)
apause [pause] [pause_d] pause_sense
aclock_hold [clk pause_d] clk_held clock_hold

* reset and select through kit cells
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

* I at +0.38 V and Q at -0.38 V through 1 kohm per side
VSIIP siip 0 {vcm0+level/2}
VSIIN siin 0 {vcm0-level/2}
VSQIP sqip 0 {vcm0-level/2}
VSQIN sqin 0 {vcm0+level/2}
RIIP siip iip 1k
RIIN siin iin 1k
RQIP sqip qip 1k
RQIN sqin qin 1k

XLOGIC vddd 0 clk_held rst_n sel
+ az_i trk_i_pi trk_i_ni trk_i_pq trk_i_nq hld_i sh_i bp_a bp_b trk_a_p trk_a_n trk_b_p trk_b_n
+ hld_a hld_b sh_q mux_i mux_a mux_b cm1 cm2 iq frame
+ araqsel_phase_gen_cosim vdd={vdd}
XANALOG vdda 0 iip iin qip qin outp outn vcm ibias trim0 trim1 trim2 trim3
+ az_i trk_i_pi trk_i_ni trk_i_pq trk_i_nq hld_i sh_i
+ bp_a bp_b trk_a_p trk_a_n trk_b_p trk_b_n hld_a hld_b sh_q
+ mux_i mux_a mux_b cm1 cm2
+ araqsel_analog

* next stage: transmission gate and 0.5 pF per side, open at the start of ticks 12 and 4, and
* open during each pause
VSCLKSRC sclk_run 0 pulse(0 {vdd} {tick0+7*tick-0.05n} 0.1n 0.1n {5*tick-0.1n} {8*tick})
BSCLKSRC sclk_src 0 v=(v(pause) < 0.5*vdd) ? v(sclk_run) : 0
XNEXT outp outn sclk_src sclk vbench vcmb sp sn next_stage

* loads of the framing outputs and the vcm pin
CIQ iq 0 20f
CFRAME frame 0 20f
CVCM vcm 0 50f

* records for the post; the window marks the settled output at the end of each pause
BWINDOW window 0 v=((time>=resume-51n) && (time<resume-1n)) ? 1 : (((time>=tend-51n) && (time<tend-1n)) ? 2 : 0)

* A largest step above 1 ns let d_cosim report a time reversal with the digital clock.
.option klu
.tran 1n {tend} 0 1n

.control
set num_threads=1
save v(sclk) v(outp) v(outn) v(sp) v(sn) v(xanalog.aop) v(xanalog.aon) v(xanalog.bop) v(xanalog.bon) v(window)
run
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(sclk) v(outp)-v(outn) v(sp)-v(sn) v(xanalog.aop)-v(xanalog.aon) v(xanalog.bop)-v(xanalog.bon) v(window)
.endc
.end
