* araqsel: the analog blocks with the synthesised phase generator
* the phase generator netlist is made by `make rtl`; the kit's standard cells and the
* leaf blocks come from the testbench

.include araqsel_analog.spice
.include ../build/rtl/araqsel_phase_gen.spice

.subckt araqsel VDDA VDDD VSS IIP IIN QIP QIN OUTP OUTN VCM IBIAS CLK RST_N SEL
+ TRIM0 TRIM1 TRIM2 TRIM3 IQ FRAME

XLOGIC VDDD VSS CLK RST_N SEL
+ AZ_I TRK_I_PI TRK_I_NI TRK_I_PQ TRK_I_NQ HLD_I SH_I BP_A BP_B TRK_A_P TRK_A_N TRK_B_P TRK_B_N
+ HLD_A HLD_B SH_Q MUX_I MUX_A MUX_B CM1 CM2 IQ FRAME
+ araqsel_phase_gen

XANALOG VDDA VSS IIP IIN QIP QIN OUTP OUTN VCM IBIAS TRIM0 TRIM1 TRIM2 TRIM3
+ AZ_I TRK_I_PI TRK_I_NI TRK_I_PQ TRK_I_NQ HLD_I SH_I
+ BP_A BP_B TRK_A_P TRK_A_N TRK_B_P TRK_B_N HLD_A HLD_B SH_Q
+ MUX_I MUX_A MUX_B CM1 CM2
+ araqsel_analog

* estimated wire loads of the framing outputs until drawn
CwIQ IQ VSS 10f
CwFRAME FRAME VSS 10f
.ends araqsel
