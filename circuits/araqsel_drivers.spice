.subckt araqsel_drivers VDDA VSS
+ TRK_I_PI TRK_I_PI_G TRK_I_PI_GB TRK_I_NI TRK_I_NI_G TRK_I_NI_GB TRK_I_PQ TRK_I_PQ_G TRK_I_PQ_GB
+ TRK_I_NQ TRK_I_NQ_G TRK_I_NQ_GB TRK_A_P TRK_A_P_G TRK_A_P_GB TRK_A_N TRK_A_N_G TRK_A_N_GB TRK_B_P
+ TRK_B_P_G TRK_B_P_GB TRK_B_N TRK_B_N_G TRK_B_N_GB AZ_I AZ_I_G AZ_I_GB BP_A BP_A_G BP_A_GB BP_B
+ BP_B_G BP_B_GB HLD_I HLD_I_G HLD_I_GB HLD_A HLD_A_G HLD_A_GB HLD_B HLD_B_G HLD_B_GB MUX_I MUX_I_G
+ MUX_I_GB MUX_A MUX_A_G MUX_A_GB MUX_B MUX_B_G MUX_B_GB SH_I SH_I_G SH_I_GB SH_Q SH_Q_G SH_Q_GB CM1
+ CM1_G CM1_GB CM2 CM2_G CM2_GB

* i channel selectors
XN1_TRK_I_PI TRK_I_PI_GB TRK_I_PI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first stage also drives the pmos gates, about 80 fF
XP1_TRK_I_PI TRK_I_PI_GB TRK_I_PI VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_TRK_I_PI TRK_I_PI_G TRK_I_PI_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 fF of nvt gate, 150 ps edges
XP2_TRK_I_PI TRK_I_PI_G TRK_I_PI_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1_TRK_I_NI TRK_I_NI_GB TRK_I_NI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1_TRK_I_NI TRK_I_NI_GB TRK_I_NI VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_TRK_I_NI TRK_I_NI_G TRK_I_NI_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_TRK_I_NI TRK_I_NI_G TRK_I_NI_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1_TRK_I_PQ TRK_I_PQ_GB TRK_I_PQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1_TRK_I_PQ TRK_I_PQ_GB TRK_I_PQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_TRK_I_PQ TRK_I_PQ_G TRK_I_PQ_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_TRK_I_PQ TRK_I_PQ_G TRK_I_PQ_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1_TRK_I_NQ TRK_I_NQ_GB TRK_I_NQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1_TRK_I_NQ TRK_I_NQ_GB TRK_I_NQ VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_TRK_I_NQ TRK_I_NQ_G TRK_I_NQ_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_TRK_I_NQ TRK_I_NQ_G TRK_I_NQ_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* q bank selectors
XN1_TRK_A_P TRK_A_P_GB TRK_A_P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first stage also drives the pmos gates, about 80 fF
XP1_TRK_A_P TRK_A_P_GB TRK_A_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_TRK_A_P TRK_A_P_G TRK_A_P_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 fF of nvt gate, 150 ps edges
XP2_TRK_A_P TRK_A_P_G TRK_A_P_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1_TRK_A_N TRK_A_N_GB TRK_A_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1_TRK_A_N TRK_A_N_GB TRK_A_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_TRK_A_N TRK_A_N_G TRK_A_N_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_TRK_A_N TRK_A_N_G TRK_A_N_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1_TRK_B_P TRK_B_P_GB TRK_B_P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1_TRK_B_P TRK_B_P_GB TRK_B_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_TRK_B_P TRK_B_P_G TRK_B_P_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_TRK_B_P TRK_B_P_G TRK_B_P_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1_TRK_B_N TRK_B_N_GB TRK_B_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1_TRK_B_N TRK_B_N_GB TRK_B_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_TRK_B_N TRK_B_N_G TRK_B_N_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_TRK_B_N TRK_B_N_G TRK_B_N_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling edges
XN1_AZ_I AZ_I_GB AZ_I VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched: az_i, bp_a and bp_b see equal drivers and equal loads
XP1_AZ_I AZ_I_GB AZ_I VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_AZ_I AZ_I_G AZ_I_GB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sampling edge: nvt gates and wire about 40 fF, fall under 60 ps
XP2_AZ_I AZ_I_G AZ_I_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN1_BP_A BP_A_GB BP_A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_BP_A BP_A_GB BP_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_BP_A BP_A_G BP_A_GB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2_BP_A BP_A_G BP_A_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN1_BP_B BP_B_GB BP_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_BP_B BP_B_GB BP_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_BP_B BP_B_G BP_B_GB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2_BP_B BP_B_G BP_B_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold switches
XN1_HLD_I HLD_I_GB HLD_I VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_HLD_I HLD_I_GB HLD_I VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_HLD_I HLD_I_G HLD_I_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two w=6 and two w=3 nvt gates
XP2_HLD_I HLD_I_G HLD_I_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1_HLD_A HLD_A_GB HLD_A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_HLD_A HLD_A_GB HLD_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_HLD_A HLD_A_G HLD_A_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_HLD_A HLD_A_G HLD_A_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1_HLD_B HLD_B_GB HLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_HLD_B HLD_B_GB HLD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_HLD_B HLD_B_G HLD_B_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_HLD_B HLD_B_G HLD_B_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output multiplexer
XN1_MUX_I MUX_I_GB MUX_I VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first stage also drives the pmos gates, about 80 fF
XP1_MUX_I MUX_I_GB MUX_I VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_MUX_I MUX_I_G MUX_I_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 fF of nvt gate, 150 ps edges
XP2_MUX_I MUX_I_G MUX_I_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1_MUX_A MUX_A_GB MUX_A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1_MUX_A MUX_A_GB MUX_A VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_MUX_A MUX_A_G MUX_A_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_MUX_A MUX_A_G MUX_A_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1_MUX_B MUX_B_GB MUX_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1_MUX_B MUX_B_GB MUX_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2_MUX_B MUX_B_G MUX_B_GB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2_MUX_B MUX_B_G MUX_B_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output shorts and cmfb
XN1_SH_I SH_I_GB SH_I VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_SH_I SH_I_GB SH_I VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos twice the nmos for equal edges
XN2_SH_I SH_I_G SH_I_GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few small switch gates
XP2_SH_I SH_I_G SH_I_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1_SH_Q SH_Q_GB SH_Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_SH_Q SH_Q_GB SH_Q VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_SH_Q SH_Q_G SH_Q_GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2_SH_Q SH_Q_G SH_Q_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1_CM1 CM1_GB CM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_CM1 CM1_GB CM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_CM1 CM1_G CM1_GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2_CM1 CM1_G CM1_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1_CM2 CM2_GB CM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1_CM2 CM2_GB CM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2_CM2 CM2_G CM2_GB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2_CM2 CM2_G CM2_GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads until drawn
CwTRK_I_PI_G TRK_I_PI_G VSS 20f
CwTRK_I_PI_GB TRK_I_PI_GB VSS 20f
CwTRK_I_NI_G TRK_I_NI_G VSS 20f
CwTRK_I_NI_GB TRK_I_NI_GB VSS 20f
CwTRK_I_PQ_G TRK_I_PQ_G VSS 20f
CwTRK_I_PQ_GB TRK_I_PQ_GB VSS 20f
CwTRK_I_NQ_G TRK_I_NQ_G VSS 20f
CwTRK_I_NQ_GB TRK_I_NQ_GB VSS 20f
CwTRK_A_P_G TRK_A_P_G VSS 20f
CwTRK_A_P_GB TRK_A_P_GB VSS 20f
CwTRK_A_N_G TRK_A_N_G VSS 20f
CwTRK_A_N_GB TRK_A_N_GB VSS 20f
CwTRK_B_P_G TRK_B_P_G VSS 20f
CwTRK_B_P_GB TRK_B_P_GB VSS 20f
CwTRK_B_N_G TRK_B_N_G VSS 20f
CwTRK_B_N_GB TRK_B_N_GB VSS 20f
CwAZ_I_G AZ_I_G VSS 20f
CwBP_A_G BP_A_G VSS 20f
CwBP_B_G BP_B_G VSS 20f
CwHLD_I_G HLD_I_G VSS 20f
CwHLD_A_G HLD_A_G VSS 20f
CwHLD_B_G HLD_B_G VSS 20f
CwMUX_I_G MUX_I_G VSS 20f
CwMUX_I_GB MUX_I_GB VSS 20f
CwMUX_A_G MUX_A_G VSS 20f
CwMUX_A_GB MUX_A_GB VSS 20f
CwMUX_B_G MUX_B_G VSS 20f
CwMUX_B_GB MUX_B_GB VSS 20f
CwSH_I_G SH_I_G VSS 30f
CwSH_Q_G SH_Q_G VSS 30f
CwCM1_G CM1_G VSS 30f
CwCM2_G CM2_G VSS 30f
.ends araqsel_drivers
