* araqsel_bias: ptat plus ctat current reference, 4-bit trim, three 10 uA outputs

.subckt araqsel_bias VDDA VSS TRIM0 TRIM1 TRIM2 TRIM3 IB_I IB_Q IBIAS

* ptat core
XP1 NGC PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the 1:1 mirror holds over the supply range
XP2 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP1
XN1C NGC NGC NG VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascodes keep both core drains at NG, away from the supply
XN2C PG NGC D2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XN1C, same density
XN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ w/l 5 keeps 0.23 uA in weak inversion
XN2_1 D2 NG RP VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight units, n vt ln 8 across r1
XN2_2 D2 NG RP VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core unit
XN2_3 D2 NG RP VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core unit
XN2_4 D2 NG RP VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core unit
XN2_5 D2 NG RP VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core unit
XN2_6 D2 NG RP VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core unit
XN2_7 D2 NG RP VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core unit
XN2_8 D2 NG RP VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ core unit
XR1 RP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=290 $ 0.29 Mohm, 0.23 uA ptat

* ctat branch
XP3 Y PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ptat copy biases XN3
XN3 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for a steep vgs slope, about -0.9 mV/K
XN4 C Y X VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt follower leaves XP3 in saturation at 1.62 V
XR2 X VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1775 $ 1.8 Mohm, its ratio to r1 flattens the sum over temperature
XP4 C C VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XP1, takes the ctat current

* ptat plus ctat
XP5 NSC PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 ptat copy
XP6 NSC C VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 ctat copy
XNSC NSC NSC NS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the trim bank drain equal to NS
XNS1 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sixteen 30 nA units, l=4 for matching in weak inversion
XNS2 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS3 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS4 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS5 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS6 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS7 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS8 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS9 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS10 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS11 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS12 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS13 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS14 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS15 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit
XNS16 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense unit

* trim bank, 24 fixed units and 1-2-4-8 switched, so IBIAS scales with 24 + code
XNT1 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same unit as NS
XNT2 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT3 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT4 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT5 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT6 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT7 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT8 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT9 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT10 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT11 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT12 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT13 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT14 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT15 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT16 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT17 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT18 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT19 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT20 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT21 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT22 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT23 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNT24 BD NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed trim unit
XNB0_1 BD0 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0 unit
XSW0 BD TRIM0 BD0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ below 1 mV drop at 0.25 uA
XNB1_1 BD1 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1 unit
XNB1_2 BD1 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1 unit
XSW1 BD TRIM1 BD1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSW0
XNB2_1 BD2 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2 unit
XNB2_2 BD2 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2 unit
XNB2_3 BD2 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2 unit
XNB2_4 BD2 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2 unit
XSW2 BD TRIM2 BD2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSW0
XNB3_1 BD3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 unit
XNB3_2 BD3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 unit
XNB3_3 BD3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 unit
XNB3_4 BD3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 unit
XNB3_5 BD3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 unit
XNB3_6 BD3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 unit
XNB3_7 BD3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 unit
XNB3_8 BD3 NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3 unit
XSW3 BD TRIM3 BD3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSW0
XNTC1 TD NSC BD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two, for the density of XNSC at twice its current
XNTC2 TD NSC BD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNTC1

* output mirror reference and cascode bias
XPO SO TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA unit, one for every ten of each output
XPOC TD VCASC SO VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit, l=1 for output resistance
XPB VCASC VCASC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode, leaves 0.25 V across the mirror units
XNB VCASC NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XN1, 0.2 uA

* IB_I output
XOI1 SI TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units of XPO
XOI2 SI TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOI3 SI TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOI4 SI TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOI5 SI TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOI6 SI TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOI7 SI TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOI8 SI TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOI9 SI TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOI10 SI TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XKI1 IB_I VCASC SI VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units of XPOC
XKI2 IB_I VCASC SI VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKI3 IB_I VCASC SI VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKI4 IB_I VCASC SI VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKI5 IB_I VCASC SI VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKI6 IB_I VCASC SI VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKI7 IB_I VCASC SI VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKI8 IB_I VCASC SI VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKI9 IB_I VCASC SI VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKI10 IB_I VCASC SI VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit

* IB_Q output
XOQ1 SQ TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units of XPO
XOQ2 SQ TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOQ3 SQ TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOQ4 SQ TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOQ5 SQ TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOQ6 SQ TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOQ7 SQ TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOQ8 SQ TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOQ9 SQ TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOQ10 SQ TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XKQ1 IB_Q VCASC SQ VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units of XPOC
XKQ2 IB_Q VCASC SQ VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKQ3 IB_Q VCASC SQ VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKQ4 IB_Q VCASC SQ VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKQ5 IB_Q VCASC SQ VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKQ6 IB_Q VCASC SQ VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKQ7 IB_Q VCASC SQ VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKQ8 IB_Q VCASC SQ VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKQ9 IB_Q VCASC SQ VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKQ10 IB_Q VCASC SQ VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit

* IBIAS output
XOB1 SB TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units of XPO
XOB2 SB TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOB3 SB TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOB4 SB TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOB5 SB TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOB6 SB TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOB7 SB TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOB8 SB TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOB9 SB TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XOB10 SB TD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output unit
XKB1 IBIAS VCASC SB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units of XPOC
XKB2 IBIAS VCASC SB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKB3 IBIAS VCASC SB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKB4 IBIAS VCASC SB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKB5 IBIAS VCASC SB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKB6 IBIAS VCASC SB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKB7 IBIAS VCASC SB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKB8 IBIAS VCASC SB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKB9 IBIAS VCASC SB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
XKB10 IBIAS VCASC SB VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit

* start-up
* the kick capacitor starts the core during a fast supply ramp and the weak stack during a slow one
* the stack gate sits on X, so the stack draws only 40 nA once the core runs (0.1 uA at the fast corner)
XS1 PG SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pmos gates down while SU is high
XS2_1 SP1 X VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long narrow stack keeps the static current small
XS2_2 SP2 X SP1 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack unit
XS2_3 SP3 X SP2 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack unit
XS2_4 SP4 X SP3 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack unit
XS2_5 SP5 X SP4 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack unit
XS2_6 SP6 X SP5 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack unit
XS2_7 SP7 X SP6 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack unit
XS2_8 SU X SP7 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7.9 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack unit
XS3 SU NG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XN1, overpowers the stack once the core runs
XCK VDDA SU sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against about 15 fF on SU
.ends araqsel_bias
