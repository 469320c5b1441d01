.subckt araqsel_ota VDDA VSS INP INN OUTP OUTN VCM IB CM1 CM2 SHORT CMFB CMCTL

* tail, mirrored from the 10 uA input
* every mirror device is the same 2 um unit, because the kit shifts the threshold of a corner by
* device width and a scaled copy would move the load current against the tail by 15 %
XB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA reference unit, l=1 for mirror accuracy
XB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
XB3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
XB4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
XTF1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed half of the 60 uA tail, 30 uA
XTF2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF4 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF5 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF6 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF7 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF8 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF9 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF10 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF11 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF12 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTC1 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb half, 30 uA with CMCTL at the IB level
XTC2 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC3 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC4 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC5 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC6 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC7 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC8 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC9 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC10 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC11 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC12 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit

* input pair
XIP DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1.1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 53 um2 for 0.75 mV of output offset sigma, w/l 44 keeps its vgs for the fast corner
XIN DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1.1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches XIP

* nmos cascodes
XCP OUTN VCN DN VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ vdsat near 60 mV for VCM - 0.2 V at the fast corner, short to keep its source pole high
XCN OUTP VCN DP VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ matches XCP

* pmos cascode loads
XLP PP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 30 uA at low vdsat, 240 um2 at 0.7 of the pair's gm for 0.26 mV of offset
XLN PN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matches XLP
XKP OUTP VCP PP VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=12 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide for headroom at VCM + 0.2 V
XKN OUTN VCP PN VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=12 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XKP

* load gate bias, a scaled copy of one load branch
XSB VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one reference unit, 2.5 uA
XBK VBP VCP XB VDDA sky130_fd_pr__pfet_01v8 w=3.33 l=0.5 ad=0.97 as=0.97 pd=7.24 ps=7.24 $ load cascode scaled by 1/12
XBL XB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load scaled by 1/12

* pmos cascode gate
XSC VCP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.8 uA, l=1.7 sets the current below one unit
XDC VCP VCP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long, so its vgs exceeds the cascode's by the load vds

* nmos cascode gate, referred to the tail node
XSN VCN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1.2 uA from the load gate, at the load's length
XDN VCN VCN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ vgs above the cascode's by the pair vdsat plus 0.1 V

* output short for the open-loop ticks
XSH OUTP SHORT OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm, pulls the outputs together within a tick

* common-mode sense
XCCP OUTP CMFB sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ 80 fF
XCCN OUTN CMFB sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCSP SP SBP sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, half the sense cap for a 1/3 refresh step
XCSN SN SBN sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* refresh in cm1
XRP1 SP CM1 VCM VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small charge, 40 fF settles within a tick
XRP2 SBP CM1 IB VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRP1
XRN1 SN CM1 VCM VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRP1
XRN2 SBN CM1 IB VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRP1

* connect in cm2
XTP1 SP CM2 OUTP VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRP1
XTP2 SBP CM2 CMFB VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRP1
XTN1 SN CM2 OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRP1
XTN2 SBN CM2 CMFB VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRP1

* mim bottom plate, estimated at 10 %
CbCCP OUTP VSS 8f
CbCCN OUTN VSS 8f
CbCSP SP VSS 4f
CbCSN SN VSS 4f

* estimated wire loads until drawn
CwOUTP OUTP VSS 10f
CwOUTN OUTN VSS 10f
CwCMFB CMFB VSS 5f
CwTAIL TAIL VSS 5f
.ends araqsel_ota
