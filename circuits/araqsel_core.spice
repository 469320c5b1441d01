* araqsel_core: sampling and feedback capacitors and the switches of both channels
* selectors and the multiplexer are transmission gates: nfet_03v3_nvt (body VSS) with a
* pfet_01v8_lvt beside it (body VDDA), which keeps the on-resistance flat over VCM +- 0.2 V.
* capacitors are four 125 fF MIM units per side, so the drawn core can place them in common centroid.
* the MIM top plate (c0) faces the OTA input, so the met3 plate's parasitic sits on the driven side.

.subckt araqsel_core VDDA VSS IIP IIN QIP QIN VCM AIP AIN AOP AON BIP BIN BOP BON
+ AZ_I HLD_I TRK_I_PI TRK_I_PI_B TRK_I_NI TRK_I_NI_B TRK_I_PQ TRK_I_PQ_B TRK_I_NQ TRK_I_NQ_B
+ BP_A HLD_A TRK_A_P TRK_A_P_B TRK_A_N TRK_A_N_B
+ BP_B HLD_B TRK_B_P TRK_B_P_B TRK_B_N TRK_B_N_B

* i channel selector
XSIPI_PN I_TOP_P TRK_I_PI IIP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 320 ohm with the pfet at ss -20 C 1.62 V
XSIPI_PP I_TOP_P TRK_I_PI_B IIP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the nfet width flattens ron near VCM + 0.2 V
XSIPI_NN I_TOP_N TRK_I_PI IIN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSIPI_NP I_TOP_N TRK_I_PI_B IIN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSINI_PN I_TOP_P TRK_I_NI IIN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSINI_PP I_TOP_P TRK_I_NI_B IIN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSINI_NN I_TOP_N TRK_I_NI IIP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSINI_NP I_TOP_N TRK_I_NI_B IIP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSIPQ_PN I_TOP_P TRK_I_PQ QIP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSIPQ_PP I_TOP_P TRK_I_PQ_B QIP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSIPQ_NN I_TOP_N TRK_I_PQ QIN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSIPQ_NP I_TOP_N TRK_I_PQ_B QIN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSINQ_PN I_TOP_P TRK_I_NQ QIN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSINQ_PP I_TOP_P TRK_I_NQ_B QIN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSINQ_NN I_TOP_N TRK_I_NQ QIP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSINQ_NP I_TOP_N TRK_I_NQ_B QIP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* i channel capacitors, flip-around
XCIP1 AIN I_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75 $ 125 fF unit
XCIP2 AIN I_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCIP3 AIN I_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCIP4 AIN I_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCIN1 AIP I_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCIN2 AIP I_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCIN3 AIP I_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCIN4 AIP I_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* i channel auto-zero and hold
XAZ_P AIN AZ_I AOP VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sampling switch: about 800 ohm at VCM, small charge
XAZ_N AIP AZ_I AON VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHI_P I_TOP_P HLD_I AOP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in the loop: its pole with 0.5 pF stays near 1 GHz
XHI_N I_TOP_N HLD_I AON VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bank a selector, q pins only
XSAP_PN A_TOP_P TRK_A_P QIP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same gate as the i channel, so every pin sees four equal switches
XSAP_PP A_TOP_P TRK_A_P_B QIP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSAP_NN A_TOP_N TRK_A_P QIN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSAP_NP A_TOP_N TRK_A_P_B QIN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSAN_PN A_TOP_P TRK_A_N QIN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSAN_PP A_TOP_P TRK_A_N_B QIN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSAN_NN A_TOP_N TRK_A_N QIP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSAN_NP A_TOP_N TRK_A_N_B QIP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bank a capacitors
XCAP1 A_BOT_P A_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCAP2 A_BOT_P A_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCAP3 A_BOT_P A_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCAP4 A_BOT_P A_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCAN1 A_BOT_N A_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCAN2 A_BOT_N A_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCAN3 A_BOT_N A_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCAN4 A_BOT_N A_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* bank a bottom plates and hold, straight across ota q
XBPA_P A_BOT_P BP_A VCM VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the auto-zero switch: equal edges, equal tracking delay
XBPA_N A_BOT_N BP_A VCM VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHAT_P A_TOP_P HLD_A BOP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the i hold switch
XHAT_N A_TOP_N HLD_A BON VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHAB_P A_BOT_P HLD_A BIN VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries no current in hold; small to keep the ota input light
XHAB_N A_BOT_N HLD_A BIP VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bank b selector, i pins only
XSBP_PN B_TOP_P TRK_B_P IIP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSBP_PP B_TOP_P TRK_B_P_B IIP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSBP_NN B_TOP_N TRK_B_P IIN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSBP_NP B_TOP_N TRK_B_P_B IIN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSBN_PN B_TOP_P TRK_B_N IIN VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSBN_PP B_TOP_P TRK_B_N_B IIN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSBN_NN B_TOP_N TRK_B_N IIP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSBN_NP B_TOP_N TRK_B_N_B IIP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bank b capacitors
XCBP1 B_BOT_P B_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCBP2 B_BOT_P B_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCBP3 B_BOT_P B_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCBP4 B_BOT_P B_TOP_P sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCBN1 B_BOT_N B_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCBN2 B_BOT_N B_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCBN3 B_BOT_N B_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCBN4 B_BOT_N B_TOP_N sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* bank b bottom plates and hold, crossed across ota q
XBPB_P B_BOT_P BP_B VCM VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBPB_N B_BOT_N BP_B VCM VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHBT_P B_TOP_P HLD_B BON VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHBT_N B_TOP_N HLD_B BOP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XHBB_P B_BOT_P HLD_B BIP VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHBB_N B_BOT_N HLD_B BIN VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends araqsel_core
