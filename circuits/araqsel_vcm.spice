* araqsel_vcm: common-mode reference at 0.55 VDDA

.subckt araqsel_vcm VDDA VSS VCM

* upper string, 9 units
XRU1 VDDA NU1 VSS sky130_fd_pr__res_high_po_0p35 l=6.6 $ 7.9 kohm unit, 20 units draw 11 uA at 1.8 V
XRU2 NU1 NU2 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRU3 NU2 NU3 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRU4 NU3 NU4 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRU5 NU4 NU5 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRU6 NU5 NU6 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRU7 NU6 NU7 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRU8 NU7 NU8 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRU9 NU8 VCM VSS sky130_fd_pr__res_high_po_0p35 l=6.6

* lower string, 11 units
XRL1 VCM NL1 VSS sky130_fd_pr__res_high_po_0p35 l=6.6 $ same unit as the upper string, so the ratio holds at every corner
XRL2 NL1 NL2 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRL3 NL2 NL3 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRL4 NL3 NL4 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRL5 NL4 NL5 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRL6 NL5 NL6 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRL7 NL6 NL7 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRL8 NL7 NL8 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRL9 NL8 NL9 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRL10 NL9 NL10 VSS sky130_fd_pr__res_high_po_0p35 l=6.6
XRL11 NL10 VSS VSS sky130_fd_pr__res_high_po_0p35 l=6.6

* decoupling
XCD1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7.2 pF in all: 40 kohm source, 0.3 us, holds the bottom-plate kicks below 1 mV
XCD2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads until drawn
CwVCM VCM VSS 30f
.ends araqsel_vcm
