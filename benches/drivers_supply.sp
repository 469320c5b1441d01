araqsel drivers_supply: static current of the switch drivers from VDDA against VDDA - VDDD
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* VDDA at the corner's supply and VDDD below it by up to 0.6 V, past the 0.36 V that the supply
* range allows, so that the split at which the extra current reaches 1 uA is found at every corner
.param split_max=0.6

* supplies: each copy of the drivers has its own VDDA source, and VDDD is the supply less the split
VVDDA_HIGH vdda_high 0 {vdd}
VVDDA_LOW vdda_low 0 {vdd}
VTOP vtop 0 {vdd}
VSPLIT vtop vddd 0

* every phase input from a kit buffer on VDDD, as the phase generator drives it
XHIGH vddd 0 0 vddd vddd high sky130_fd_sc_hd__buf_2
XLOW 0 0 0 vddd vddd low sky130_fd_sc_hd__buf_2

* all inputs high
XDRIVERS_HIGH vdda_high 0
+ high trk_i_pi_g_high trk_i_pi_gb_high high trk_i_ni_g_high trk_i_ni_gb_high high
+ trk_i_pq_g_high trk_i_pq_gb_high high trk_i_nq_g_high trk_i_nq_gb_high high trk_a_p_g_high
+ trk_a_p_gb_high high trk_a_n_g_high trk_a_n_gb_high high trk_b_p_g_high trk_b_p_gb_high high
+ trk_b_n_g_high trk_b_n_gb_high high az_i_g_high az_i_gb_high high bp_a_g_high bp_a_gb_high
+ high bp_b_g_high bp_b_gb_high high hld_i_g_high hld_i_gb_high high hld_a_g_high hld_a_gb_high
+ high hld_b_g_high hld_b_gb_high high mux_i_g_high mux_i_gb_high high mux_a_g_high
+ mux_a_gb_high high mux_b_g_high mux_b_gb_high high sh_i_g_high sh_i_gb_high high sh_q_g_high
+ sh_q_gb_high high cm1_g_high cm1_gb_high high cm2_g_high cm2_gb_high
+ araqsel_drivers

* all inputs low
XDRIVERS_LOW vdda_low 0
+ low trk_i_pi_g_low trk_i_pi_gb_low low trk_i_ni_g_low trk_i_ni_gb_low low trk_i_pq_g_low
+ trk_i_pq_gb_low low trk_i_nq_g_low trk_i_nq_gb_low low trk_a_p_g_low trk_a_p_gb_low low
+ trk_a_n_g_low trk_a_n_gb_low low trk_b_p_g_low trk_b_p_gb_low low trk_b_n_g_low trk_b_n_gb_low
+ low az_i_g_low az_i_gb_low low bp_a_g_low bp_a_gb_low low bp_b_g_low bp_b_gb_low low
+ hld_i_g_low hld_i_gb_low low hld_a_g_low hld_a_gb_low low hld_b_g_low hld_b_gb_low low
+ mux_i_g_low mux_i_gb_low low mux_a_g_low mux_a_gb_low low mux_b_g_low mux_b_gb_low low
+ sh_i_g_low sh_i_gb_low low sh_q_g_low sh_q_gb_low low cm1_g_low cm1_gb_low low cm2_g_low
+ cm2_gb_low
+ araqsel_drivers

.option klu
.dc VSPLIT 0 {split_max} 2m

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata drivers_supply.dat v(vdda_high) v(vddd) i(vvdda_high) i(vvdda_low)
+ v(trk_i_pi_g_high) v(trk_i_pi_gb_high) v(trk_i_ni_g_high) v(trk_i_ni_gb_high)
+ v(trk_i_pq_g_high) v(trk_i_pq_gb_high) v(trk_i_nq_g_high) v(trk_i_nq_gb_high)
+ v(trk_a_p_g_high) v(trk_a_p_gb_high) v(trk_a_n_g_high) v(trk_a_n_gb_high) v(trk_b_p_g_high)
+ v(trk_b_p_gb_high) v(trk_b_n_g_high) v(trk_b_n_gb_high) v(az_i_g_high) v(az_i_gb_high)
+ v(bp_a_g_high) v(bp_a_gb_high) v(bp_b_g_high) v(bp_b_gb_high) v(hld_i_g_high) v(hld_i_gb_high)
+ v(hld_a_g_high) v(hld_a_gb_high) v(hld_b_g_high) v(hld_b_gb_high) v(mux_i_g_high)
+ v(mux_i_gb_high) v(mux_a_g_high) v(mux_a_gb_high) v(mux_b_g_high) v(mux_b_gb_high)
+ v(sh_i_g_high) v(sh_i_gb_high) v(sh_q_g_high) v(sh_q_gb_high) v(cm1_g_high) v(cm1_gb_high)
+ v(cm2_g_high) v(cm2_gb_high) v(trk_i_pi_g_low) v(trk_i_pi_gb_low) v(trk_i_ni_g_low)
+ v(trk_i_ni_gb_low) v(trk_i_pq_g_low) v(trk_i_pq_gb_low) v(trk_i_nq_g_low) v(trk_i_nq_gb_low)
+ v(trk_a_p_g_low) v(trk_a_p_gb_low) v(trk_a_n_g_low) v(trk_a_n_gb_low) v(trk_b_p_g_low)
+ v(trk_b_p_gb_low) v(trk_b_n_g_low) v(trk_b_n_gb_low) v(az_i_g_low) v(az_i_gb_low)
+ v(bp_a_g_low) v(bp_a_gb_low) v(bp_b_g_low) v(bp_b_gb_low) v(hld_i_g_low) v(hld_i_gb_low)
+ v(hld_a_g_low) v(hld_a_gb_low) v(hld_b_g_low) v(hld_b_gb_low) v(mux_i_g_low) v(mux_i_gb_low)
+ v(mux_a_g_low) v(mux_a_gb_low) v(mux_b_g_low) v(mux_b_gb_low) v(sh_i_g_low) v(sh_i_gb_low)
+ v(sh_q_g_low) v(sh_q_gb_low) v(cm1_g_low) v(cm1_gb_low) v(cm2_g_low) v(cm2_gb_low)
.endc
.end
