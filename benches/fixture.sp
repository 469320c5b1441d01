* the testbench around the macro: supplies, reset, select, trim and pin loads
* The clock comes from clock_cells.sp (kit-cell phase generator) or clock_rtl.sp (RTL in d_cosim).
* Clock edges rise at tclk + k tick, and reset is released before edge k = 3. Two edges release
* the synchroniser, and 64 ticks of common-mode refresh follow, so edge k = 68 starts tick 0 of
* sample 0 (tick0).

.param vcm0={0.55*vdd}
.param tclk=2n
.param tick=6.25n
.param tick0={tclk+68*tick}

* supplies: macro apart from the testbench's own drivers
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vdd}
VBENCH vbench 0 {vdd}
VVCMB vcmb 0 {vcm0}

* reset and select through kit cells
VRSTSRC rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
XRST rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
VSELSRC sel_src 0 {sel*vdd}
XSEL sel_src 0 0 vbench vbench sel sky130_fd_sc_hd__buf_2

* static trim at mid-range
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 {vdd}
VIBIAS ibias 0 {vdd/2}

* next stage, open at the start of ticks 12 and 4
VSCLKSRC sclk_src 0 pulse(0 {vdd} {tick0+7*tick-0.05n} 0.1n 0.1n {5*tick-0.1n} {8*tick})
XNEXT outp outn sclk_src sclk vbench vcmb sp sn next_stage

* loads of the framing outputs and the vcm pin
CIQ iq 0 20f
CFRAME frame 0 20f
CVCM vcm 0 50f
