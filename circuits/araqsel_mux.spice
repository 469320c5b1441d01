.subckt araqsel_mux VDDA VSS AOP AON BOP BON OUTP OUTN MUX_I MUX_I_B MUX_A MUX_A_B MUX_B MUX_B_B

* i channel
XIP_N OUTP MUX_I AOP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the selector: flat 320 ohm over VCM +- 0.2 V, 160 ps with the 0.5 pF next stage
XIP_P OUTP MUX_I_B AOP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the nfet width for the upper half of the swing
XIN_N OUTN MUX_I AON VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIN_P OUTN MUX_I_B AON VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* q channel straight, bank a
XAP_N OUTP MUX_A BOP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ equal to the crossed path so both banks settle alike
XAP_P OUTP MUX_A_B BOP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XAN_N OUTN MUX_A BON VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XAN_P OUTN MUX_A_B BON VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* q channel crossed, bank b
XBP_N OUTP MUX_B BON VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBP_P OUTP MUX_B_B BON VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XBN_N OUTN MUX_B BOP VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN_P OUTN MUX_B_B BOP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* estimated wire loads until drawn
CwOUTP OUTP VSS 40f
CwOUTN OUTN VSS 40f
.ends araqsel_mux
