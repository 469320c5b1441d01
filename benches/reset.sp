araqsel reset: VCM and both OTA output common modes after reset release, phase generator RTL in d_cosim
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel_analog.spice
.include $ROOT/benches/cosim/araqsel_phase_gen_cosim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/clock_rtl.sp
.include $ROOT/benches/next_stage.sp

.param sel=0
.param period={16*tick}
* The run starts from the operating point with every phase low, as every d_cosim bench does,
* and ends 12 periods after tick 0 of sample 0, where the levels are final.
.param tend={tick0+20*period}

* inputs at the source common mode through 1 kohm per side
VSIIP siip 0 {vcm0}
VSIIN siin 0 {vcm0}
VSQIP sqip 0 {vcm0}
VSQIN sqin 0 {vcm0}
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

BCMI cmi 0 v=0.5*(v(xanalog.aop)+v(xanalog.aon))
BCMQ cmq 0 v=0.5*(v(xanalog.bop)+v(xanalog.bon))
BSTART start 0 v={tick0}

.option klu
.tran 1n {tend} 0 1n

.control
set num_threads=1
save v(vcm) v(cmi) v(cmq) v(rst_n) v(start)
run
set wr_singlescale
set wr_vecnames
wrdata reset.dat v(vcm) v(cmi) v(cmq) v(rst_n) v(start)
.endc
.end
