* next stage of the macro: transmission-gate sampler with 0.5 pF per side on its bottom plates
* CLK_SRC is the sampler clock before its two kit inverters, CLK its nmos gate

.subckt next_stage OUTP OUTN CLK_SRC CLK VDD VCM SP SN
XCLKB CLK_SRC 0 0 VDD VDD CLK_B sky130_fd_sc_hd__inv_2
XCLK CLK_B 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_2
XSNP OUTP CLK SP 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSPP OUTP CLK_B SP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSNN OUTN CLK SN 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSPN OUTN CLK_B SN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCSP1 SP VCM sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP2 SP VCM sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP3 SP VCM sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP4 SP VCM sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN1 SN VCM sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN2 SN VCM sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN3 SN VCM sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN4 SN VCM sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
.ends next_stage
