* araqsel_phase_gen RTL in d_cosim, drop-in for the gate-level subcircuit
*
* sim_args names the compiled RTL as $ROOT/build/rtl/araqsel_phase_gen.vvp
* (make -f rtl/build.mk cosim). signoff replaces $ROOT with the project root
* when it reads a deck and the files that the deck includes. A command bench
* that includes this file must make the same replacement before it starts
* ngspice, because ngspice itself does not expand it.

.subckt araqsel_phase_gen_cosim VDDD VSS CLK RST_N SEL
+ AZ_I TRK_I_PI TRK_I_NI TRK_I_PQ TRK_I_NQ HLD_I SH_I BP_A
+ BP_B TRK_A_P TRK_A_N TRK_B_P TRK_B_N HLD_A HLD_B SH_Q
+ MUX_I MUX_A MUX_B CM1 CM2 IQ FRAME
+ vdd=1.8

* Outputs leave 1 ns after the event that made them. With a shorter delay
* ngspice truncates its step to the Icarus time and can then accept a step
* just before it, which Icarus can't undo ("time reversal in Icarus Shim VPI").
.model phase_gen_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/araqsel_phase_gen.vvp"]
+ delay=1n

* CLK is a digital node (benches/clock_rtl.sp). A single threshold at
* mid-supply keeps RST_N and SEL from passing through x. The bridges default
* to 1 ns delays and edges, so they are shortened here.
.model sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

asense [RST_N SEL] [rst_n_d sel_d] sense
artl [CLK rst_n_d sel_d]
+ [az_i_d trk_i_pi_d trk_i_ni_d trk_i_pq_d trk_i_nq_d hld_i_d sh_i_d bp_a_d
+ bp_b_d trk_a_p_d trk_a_n_d trk_b_p_d trk_b_n_d hld_a_d hld_b_d sh_q_d
+ mux_i_d mux_a_d mux_b_d cm1_d cm2_d iq_d frame_d] phase_gen_rtl
adrive [az_i_d trk_i_pi_d trk_i_ni_d trk_i_pq_d trk_i_nq_d hld_i_d sh_i_d bp_a_d
+ bp_b_d trk_a_p_d trk_a_n_d trk_b_p_d trk_b_n_d hld_a_d hld_b_d sh_q_d
+ mux_i_d mux_a_d mux_b_d cm1_d cm2_d iq_d frame_d]
+ [az_i_a trk_i_pi_a trk_i_ni_a trk_i_pq_a trk_i_nq_a hld_i_a sh_i_a bp_a_a
+ bp_b_a trk_a_p_a trk_a_n_a trk_b_p_a trk_b_n_a hld_a_a hld_b_a sh_q_a
+ mux_i_a mux_a_a mux_b_a cm1_a cm2_a iq_a frame_a] drive

* output buffers
xbuf_az_i az_i_a VSS VSS VDDD VDDD AZ_I sky130_fd_sc_hd__buf_2
xbuf_trk_i_pi trk_i_pi_a VSS VSS VDDD VDDD TRK_I_PI sky130_fd_sc_hd__buf_2
xbuf_trk_i_ni trk_i_ni_a VSS VSS VDDD VDDD TRK_I_NI sky130_fd_sc_hd__buf_2
xbuf_trk_i_pq trk_i_pq_a VSS VSS VDDD VDDD TRK_I_PQ sky130_fd_sc_hd__buf_2
xbuf_trk_i_nq trk_i_nq_a VSS VSS VDDD VDDD TRK_I_NQ sky130_fd_sc_hd__buf_2
xbuf_hld_i hld_i_a VSS VSS VDDD VDDD HLD_I sky130_fd_sc_hd__buf_2
xbuf_sh_i sh_i_a VSS VSS VDDD VDDD SH_I sky130_fd_sc_hd__buf_2
xbuf_bp_a bp_a_a VSS VSS VDDD VDDD BP_A sky130_fd_sc_hd__buf_2
xbuf_bp_b bp_b_a VSS VSS VDDD VDDD BP_B sky130_fd_sc_hd__buf_2
xbuf_trk_a_p trk_a_p_a VSS VSS VDDD VDDD TRK_A_P sky130_fd_sc_hd__buf_2
xbuf_trk_a_n trk_a_n_a VSS VSS VDDD VDDD TRK_A_N sky130_fd_sc_hd__buf_2
xbuf_trk_b_p trk_b_p_a VSS VSS VDDD VDDD TRK_B_P sky130_fd_sc_hd__buf_2
xbuf_trk_b_n trk_b_n_a VSS VSS VDDD VDDD TRK_B_N sky130_fd_sc_hd__buf_2
xbuf_hld_a hld_a_a VSS VSS VDDD VDDD HLD_A sky130_fd_sc_hd__buf_2
xbuf_hld_b hld_b_a VSS VSS VDDD VDDD HLD_B sky130_fd_sc_hd__buf_2
xbuf_sh_q sh_q_a VSS VSS VDDD VDDD SH_Q sky130_fd_sc_hd__buf_2
xbuf_mux_i mux_i_a VSS VSS VDDD VDDD MUX_I sky130_fd_sc_hd__buf_2
xbuf_mux_a mux_a_a VSS VSS VDDD VDDD MUX_A sky130_fd_sc_hd__buf_2
xbuf_mux_b mux_b_a VSS VSS VDDD VDDD MUX_B sky130_fd_sc_hd__buf_2
xbuf_cm1 cm1_a VSS VSS VDDD VDDD CM1 sky130_fd_sc_hd__buf_2
xbuf_cm2 cm2_a VSS VSS VDDD VDDD CM2 sky130_fd_sc_hd__buf_2
xbuf_iq iq_a VSS VSS VDDD VDDD IQ sky130_fd_sc_hd__buf_2
xbuf_frame frame_a VSS VSS VDDD VDDD FRAME sky130_fd_sc_hd__buf_2

.ends araqsel_phase_gen_cosim
