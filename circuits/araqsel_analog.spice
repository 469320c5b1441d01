* araqsel_analog: every analog block of the macro, with the phases as ports

.subckt araqsel_analog VDDA VSS IIP IIN QIP QIN OUTP OUTN VCM IBIAS TRIM0 TRIM1 TRIM2 TRIM3
+ AZ_I TRK_I_PI TRK_I_NI TRK_I_PQ TRK_I_NQ HLD_I SH_I
+ BP_A BP_B TRK_A_P TRK_A_N TRK_B_P TRK_B_N HLD_A HLD_B SH_Q
+ MUX_I MUX_A MUX_B CM1 CM2

* references
XBIAS VDDA VSS TRIM0 TRIM1 TRIM2 TRIM3 IB_I IB_Q IBIAS araqsel_bias
XVCM VDDA VSS VCM araqsel_vcm

* switch drivers
XDRIVERS VDDA VSS
+ TRK_I_PI TRK_I_PI_G TRK_I_PI_GB TRK_I_NI TRK_I_NI_G TRK_I_NI_GB TRK_I_PQ TRK_I_PQ_G TRK_I_PQ_GB
+ TRK_I_NQ TRK_I_NQ_G TRK_I_NQ_GB TRK_A_P TRK_A_P_G TRK_A_P_GB TRK_A_N TRK_A_N_G TRK_A_N_GB
+ TRK_B_P TRK_B_P_G TRK_B_P_GB TRK_B_N TRK_B_N_G TRK_B_N_GB
+ AZ_I AZ_I_G AZ_I_GB BP_A BP_A_G BP_A_GB BP_B BP_B_G BP_B_GB
+ HLD_I HLD_I_G HLD_I_GB HLD_A HLD_A_G HLD_A_GB HLD_B HLD_B_G HLD_B_GB
+ MUX_I MUX_I_G MUX_I_GB MUX_A MUX_A_G MUX_A_GB MUX_B MUX_B_G MUX_B_GB
+ SH_I SH_I_G SH_I_GB SH_Q SH_Q_G SH_Q_GB CM1 CM1_G CM1_GB CM2 CM2_G CM2_GB
+ araqsel_drivers

* capacitors and switches of both channels
XCORE VDDA VSS IIP IIN QIP QIN VCM AIP AIN AOP AON BIP BIN BOP BON
+ AZ_I_G HLD_I_G TRK_I_PI_G TRK_I_PI_GB TRK_I_NI_G TRK_I_NI_GB TRK_I_PQ_G TRK_I_PQ_GB TRK_I_NQ_G TRK_I_NQ_GB
+ BP_A_G HLD_A_G TRK_A_P_G TRK_A_P_GB TRK_A_N_G TRK_A_N_GB
+ BP_B_G HLD_B_G TRK_B_P_G TRK_B_P_GB TRK_B_N_G TRK_B_N_GB
+ araqsel_core

* channel amplifiers
XOTA_I VDDA VSS AIP AIN AOP AON VCM IB_I CM1_G CM2_G SH_I_G CMFB_I CMFB_I araqsel_ota
XOTA_Q VDDA VSS BIP BIN BOP BON VCM IB_Q CM1_G CM2_G SH_Q_G CMFB_Q CMFB_Q araqsel_ota

* output multiplexer
XMUX VDDA VSS AOP AON BOP BON OUTP OUTN MUX_I_G MUX_I_GB MUX_A_G MUX_A_GB MUX_B_G MUX_B_GB araqsel_mux

* estimated wire loads between blocks until drawn
CwIB_I IB_I VSS 20f
CwIB_Q IB_Q VSS 20f
CwIBIAS IBIAS VSS 30f
CwVCM VCM VSS 40f
CwAZ_I AZ_I VSS 15f
CwBP_A BP_A VSS 15f
CwBP_B BP_B VSS 15f
.ends araqsel_analog
