Araqsel hold settling of both channels into the next stage, opposite full scale preset
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel_analog.spice

* one sample, then each channel's hold window stretched to 16 ticks so that its final value can be read
.param tick=6.25n edge=0.1n t0=5n window=16
.param ti_start={t0+7*tick} ti_end={ti_start+window*tick}
.param tq_start={ti_end+2*tick} tq_end={tq_start+window*tick}
.param vcm0={0.55*vdd} swing=0.19
.csparam tick={tick}
.csparam ti_start={ti_start}
.csparam ti_end={ti_end}
.csparam tq_start={tq_start}
.csparam tq_end={tq_end}

* supplies
VVDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
VVCMB vcmb 0 {vcm0}

* static trim at mid-range
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 {vdd}
VIBIAS ibias 0 {vdd/2}

* full scale through 1 kohm per side, q opposite to i
VIIP viip 0 {vcm0+swing}
VIIN viin 0 {vcm0-swing}
VQIP vqip 0 {vcm0-swing}
VQIN vqin 0 {vcm0+swing}
RIIP viip iip 1k
RIIN viin iin 1k
RQIP vqip qip 1k
RQIN vqin qin 1k

* phases, each a kit buffer from a source that starts in the state of the operating point
* the operating point ties every ota input and output through a switch (auto-zero, bank b across ota q with
* its bottom plates at VCM, both cmfb phases), then tick 0 starts a normal sample
VAZ_I az_i_s 0 pwl(0 {vdd} {t0+5*tick} {vdd} {t0+5*tick+edge} 0)
VTRK_I_PI trk_i_pi_s 0 pwl(0 {vdd} {t0+6*tick} {vdd} {t0+6*tick+edge} 0)
VCM1 cm1_s 0 pwl(0 {vdd} {t0+6*tick} {vdd} {t0+6*tick+edge} 0)
VBP_A bp_a_s 0 pwl(0 {vdd} {t0+5*tick} {vdd} {t0+5*tick+edge} 0)
VTRK_A_P trk_a_p_s 0 pwl(0 {vdd} {t0+6*tick} {vdd} {t0+6*tick+edge} 0)
VBP_B bp_b_s 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0)
VHLD_B hld_b_s 0 pwl(0 {vdd} {t0+6*tick} {vdd} {t0+6*tick+edge} 0)
VCM2 cm2_s 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {ti_start} 0 {ti_start+edge} {vdd})
VSH_I sh_i_s 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {t0+5*tick} 0 {t0+5*tick+edge} {vdd} {ti_start} {vdd} {ti_start+edge} 0)
VSH_Q sh_q_s 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0 {t0+6*tick} 0 {t0+6*tick+edge} {vdd} {ti_start} {vdd} {ti_start+edge} 0)
VHLD_I hld_i_s 0 pwl(0 0 {ti_start} 0 {ti_start+edge} {vdd})
VHLD_A hld_a_s 0 pwl(0 0 {ti_start} 0 {ti_start+edge} {vdd})
VMUX_I mux_i_s 0 pwl(0 0 {ti_start} 0 {ti_start+edge} {vdd} {ti_end} {vdd} {ti_end+edge} 0)
VMUX_A mux_a_s 0 pwl(0 0 {tq_start} 0 {tq_start+edge} {vdd})
XBAZ_I az_i_s 0 0 vbench vbench az_i sky130_fd_sc_hd__buf_2
XBTRK_I_PI trk_i_pi_s 0 0 vbench vbench trk_i_pi sky130_fd_sc_hd__buf_2
XBCM1 cm1_s 0 0 vbench vbench cm1 sky130_fd_sc_hd__buf_2
XBBP_A bp_a_s 0 0 vbench vbench bp_a sky130_fd_sc_hd__buf_2
XBTRK_A_P trk_a_p_s 0 0 vbench vbench trk_a_p sky130_fd_sc_hd__buf_2
XBBP_B bp_b_s 0 0 vbench vbench bp_b sky130_fd_sc_hd__buf_2
XBHLD_B hld_b_s 0 0 vbench vbench hld_b sky130_fd_sc_hd__buf_2
XBCM2 cm2_s 0 0 vbench vbench cm2 sky130_fd_sc_hd__buf_2
XBSH_I sh_i_s 0 0 vbench vbench sh_i sky130_fd_sc_hd__buf_2
XBSH_Q sh_q_s 0 0 vbench vbench sh_q sky130_fd_sc_hd__buf_2
XBHLD_I hld_i_s 0 0 vbench vbench hld_i sky130_fd_sc_hd__buf_2
XBHLD_A hld_a_s 0 0 vbench vbench hld_a sky130_fd_sc_hd__buf_2
XBMUX_I mux_i_s 0 0 vbench vbench mux_i sky130_fd_sc_hd__buf_2
XBMUX_A mux_a_s 0 0 vbench vbench mux_a sky130_fd_sc_hd__buf_2

XANALOG vdda 0 iip iin qip qin outp outn vcm ibias trim0 trim1 trim2 trim3
+ az_i trk_i_pi 0 0 0 hld_i sh_i
+ bp_a bp_b trk_a_p 0 0 0 hld_a hld_b sh_q
+ mux_i mux_a 0 cm1 cm2
+ araqsel_analog

* next stage: transmission gate held on and 0.5 pF per side, preset to the opposite of the i sample
XSNP outp vbench sp 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSPP outp 0 sp vbench sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSNN outn vbench sn 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSPN outn 0 sn vbench sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCSP1 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP2 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP3 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP4 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN1 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN2 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN3 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN4 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
.ic v(sp)={vcm0-swing} v(sn)={vcm0+swing}

* the cmfb switches of the operating point tie the ota outputs to VCM, and their current would lift the
* divider by about 0.1 V for microseconds, so VCM is held at its own level until the run starts
.ic v(vcm)={vcm0}

* loads of the vcm pin
CVCM vcm 0 50f

* the error is a fraction of a millivolt on a 1 V node, so the default tolerance is too coarse
.option reltol=1e-4
.tran 0.05n {tq_end+edge}

.control
set num_threads=1
set noaskquit
save v(outp) v(outn) v(xanalog.aop) v(xanalog.aon) v(xanalog.bop) v(xanalog.bon)
run
set wr_singlescale
set wr_vecnames
let outd = v(outp) - v(outn)
wrdata settling.dat outd

* each window: value before it opens, at the sampling tick 5 ticks in, and at its end
* every measure has its own name, so a failed one cannot leave the other window's value behind
let starts = vector(2)
let ends = vector(2)
let starts[0] = ti_start
let starts[1] = tq_start
let ends[0] = ti_end
let ends[1] = tq_end
set names = ( i q )
let index = 0
while index < 2
  let position = index + 1
  set name = $names[$&position]
  let start = starts[index]
  let final_time = ends[index] - 0.5n
  let sample_time = start + 5 * tick
  meas tran before_{$name} find outd at=$&start
  meas tran sample_{$name} find outd at=$&sample_time
  meas tran final_{$name} find outd at=$&final_time
  let step = final_{$name} - before_{$name}
  let error_pct = 100 * (sample_{$name} - final_{$name}) / step
  let residue = abs(outd - final_{$name}) - abs(0.0005 * step)
  meas tran settled_{$name} when residue=0 fall=last from=$&start to=$&final_time
  let settled_ns = (settled_{$name} - start) * 1e9
  echo "step_{$name}_v = $&step"
  echo "settling_error_{$name}_pct = $&error_pct"
  echo "settling_time_{$name}_ns = $&settled_ns"
  let index = index + 1
end

* ota outputs as each hold starts, after the output short
let ota_i = v(xanalog.aop) - v(xanalog.aon)
let ota_q = v(xanalog.bop) - v(xanalog.bon)
meas tran hold_start_i find ota_i at=$&ti_start
meas tran hold_start_q find ota_q at=$&ti_start
let hold_start_i_mv = hold_start_i * 1e3
let hold_start_q_mv = hold_start_q * 1e3
echo "hold_start_i_mv = $&hold_start_i_mv"
echo "hold_start_q_mv = $&hold_start_q_mv"
.endc

.end
