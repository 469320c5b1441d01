* araqsel_vcm: common-mode reference at 0.55 VDDA

.subckt araqsel_vcm VDDA VSS VCM

* upper string, 9 units
XRU1 VDDA NU1 VSS sky130_fd_pr__res_high_po_0p35 l=1.65 $ 2.0 kohm unit, 20 units draw 45 uA at 1.8 V
XRU2 NU1 NU2 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRU3 NU2 NU3 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRU4 NU3 NU4 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRU5 NU4 NU5 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRU6 NU5 NU6 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRU7 NU6 NU7 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRU8 NU7 NU8 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRU9 NU8 VCM VSS sky130_fd_pr__res_high_po_0p35 l=1.65

* lower string, 11 units
XRL1 VCM NL1 VSS sky130_fd_pr__res_high_po_0p35 l=1.65 $ same unit as the upper string, so the ratio holds at every corner
XRL2 NL1 NL2 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRL3 NL2 NL3 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRL4 NL3 NL4 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRL5 NL4 NL5 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRL6 NL5 NL6 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRL7 NL6 NL7 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRL8 NL7 NL8 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRL9 NL8 NL9 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRL10 NL9 NL10 VSS sky130_fd_pr__res_high_po_0p35 l=1.65
XRL11 NL10 VSS VSS sky130_fd_pr__res_high_po_0p35 l=1.65

* decoupling
XCD1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7.2 pF in all: 10 kohm source, 70 ns, so VCM recovers from the refresh after reset within 1 mV by sample 4
XCD2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads until drawn
CwVCM VCM VSS 30f
.ends araqsel_vcm
