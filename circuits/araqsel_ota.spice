.subckt araqsel_ota VDDA VSS INP INN OUTP OUTN VCM IB CM1 CM2 SHORT CMFB CMCTL

* tail, mirrored from the 10 uA input
* every mirror device is the same 2 um unit, because the kit shifts the threshold of a corner by
* device width and a scaled copy would move the load current against the tail by 15 %
XB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA reference unit, l=1 for mirror accuracy
XB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
XB3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
XB4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference unit
XTF1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed half of the 70 uA tail, 35 uA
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
XTF13 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTF14 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fixed tail unit
XTC1 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb half, 35 uA with CMCTL at the IB level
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
XTC13 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit
XTC14 TAIL CMCTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cmfb tail unit

* input pair
XIP DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1.1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 53 um2 for 0.75 mV of output offset sigma, w/l 44 keeps its vgs for the fast corner
XIN DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=1.1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches XIP

* nmos cascodes
XCP OUTN VCN DN VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ vdsat 58 mV at tt and 70 mV fast for the VCM - 0.2 V swing, short to keep its source pole high, 4 fingers share the output drains
XCN OUTP VCN DP VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.5 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ matches XCP

* pmos cascode loads
XLP PP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=140 l=2 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64 $ 35 uA at low vdsat in 14 fingers of the XBL unit, 280 um2 at 0.7 of the pair's gm for 0.25 mV of offset
XLN PN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=140 l=2 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64 $ matches XLP
XKP OUTP VCP PP VDDA sky130_fd_pr__pfet_01v8 w=46.62 l=0.5 nf=14 ad=6.77 as=7.73 pd=50.72 ps=57.97 $ wide for headroom at VCM + 0.2 V, 14 fingers of the XBK unit
XKN OUTN VCP PN VDDA sky130_fd_pr__pfet_01v8 w=46.62 l=0.5 nf=14 ad=6.77 as=7.73 pd=50.72 ps=57.97 $ matches XKP

* load gate bias, a scaled copy of one load branch
XSB VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one reference unit, 2.5 uA
XBK VBP VCP XB VDDA sky130_fd_pr__pfet_01v8 w=3.33 l=0.5 ad=0.97 as=0.97 pd=7.24 ps=7.24 $ one finger of the load cascode
XBL XB VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of the load

* pmos cascode gate
XSC VCP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.8 uA, l=1.7 sets the current below one unit
XDC VCP VCP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long, so its vgs exceeds the cascode's by the load vds

* nmos cascode gate, referred to the tail node
XSN VCN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1.2 uA from the load gate, at the load's length
XDN VCN VCN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ vgs above the cascode's by the pair vdsat plus 0.1 V
XCV VCN TAIL sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF, so VCN follows the tail's step at hold start, which XDN alone takes tens of ns to do

* output short for the open-loop ticks
XSH OUTP SHORT OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm, pulls the outputs together within a tick

* common-mode sense
XCCP CMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ 80 fF
XCCN CMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCSP SBP SP sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, half the sense cap for a 1/3 refresh step
XCSN SBN SN sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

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

* mim bottom plate (c1), estimated at 10 %
CbCCP OUTP VSS 8f
CbCCN OUTN VSS 8f
CbCSP SP VSS 4f
CbCSN SN VSS 4f
CbCV TAIL VSS 50f

* estimated wire loads until drawn
CwOUTP OUTP VSS 10f
CwOUTN OUTN VSS 10f
CwCMFB CMFB VSS 5f
CwTAIL TAIL VSS 5f
.ends araqsel_ota
