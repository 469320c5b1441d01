araqsel dqs: wanted then image tone, 32-sample coherent records, phase generator RTL in d_cosim
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel_analog.spice
.include $ROOT/benches/cosim/araqsel_phase_gen_cosim.spice

.param sel=0
.param vcm0={0.55*vdd}
* source common mode against VCM, moved by the design-review runs
.param cmshift=0
.param vsrc={vcm0+cmshift}
.param amp=0.2
.param fin=937.5k
.param qsign={1-2*sel}
* clock edges of the source; tick 0 of the first sample starts at the fifth edge after reset release
.param tclk=2n
.param tick=6.25n
.param tick0={tclk+5*tick}
* wanted record, flip of the q tone at a zero of its sine, image record; the wanted
* record starts 2.7 us after reset, once VCM has recovered from the reset state
.param twanted={2.5/fin}
.param tflip={twanted+3.2u}
.param timage={tflip+0.2u}
.param tend={timage+3.2u}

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

* quadrature tone through 1 kohm per side
BIIP siip 0 v=vsrc+amp*cos(2*pi*fin*time)
BIIN siin 0 v=vsrc-amp*cos(2*pi*fin*time)
BQIP sqip 0 v=vsrc+amp*qsign*((time<tflip) ? 1 : -1)*sin(2*pi*fin*time)
BQIN sqin 0 v=vsrc-amp*qsign*((time<tflip) ? 1 : -1)*sin(2*pi*fin*time)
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

* records for the post; the output is read at the macro's pins, ahead of the next stage's own charge injection
BOUTD outd 0 v=v(outp)-v(outn)
BIND ind 0 v=v(siip)-v(siin)
BQND qnd 0 v=v(sqip)-v(sqin)
BWINDOW window 0 v=((time>=twanted) && (time<tflip)) ? 1 : (((time>=timage) && (time<tend)) ? 2 : 0)

.option klu
.tran 1n {tend+0.15u}

.control
set num_threads=1
save v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd)
run
set wr_singlescale
set wr_vecnames
wrdata dqs.dat v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd)
.endc
.end
