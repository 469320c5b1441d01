araqsel macro: whole macro with the phase generator as kit cells, converting, power and framing
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel.spice

.param sel=0
.param vcm0={0.55*vdd}
.param amp=0.2
.param fin=937.5k
* clock edges of the source; tick 0 of the first sample starts at the fifth edge after reset release
.param tclk=2n
.param tick=6.25n
.param tick0={tclk+5*tick}
.param twanted={0.5/fin}
.param tend={twanted+3.2u}

* supplies: macro apart from the testbench's own drivers
VVDDA vdda 0 {vdd}
VVDDD vddd 0 {vdd}
VBENCH vbench 0 {vdd}
VVCMB vcmb 0 {vcm0}

* clock, reset and select through kit cells
VCLKSRC clk_src 0 pulse({vdd} 0 {tclk} 0.1n 0.1n {tick/2-0.1n} {tick})
XCLK clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__inv_2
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

* quadrature tone at the wanted side through 1 kohm per side
BIIP siip 0 v=vcm0+amp*cos(2*pi*fin*time)
BIIN siin 0 v=vcm0-amp*cos(2*pi*fin*time)
BQIP sqip 0 v=vcm0+amp*(1-2*sel)*sin(2*pi*fin*time)
BQIN sqin 0 v=vcm0-amp*(1-2*sel)*sin(2*pi*fin*time)
RIIP siip iip 1k
RIIN siin iin 1k
RQIP sqip qip 1k
RQIN sqin qin 1k

XARAQSEL vdda vddd 0 iip iin qip qin outp outn vcm ibias clk rst_n sel
+ trim0 trim1 trim2 trim3 iq frame araqsel

* next stage: transmission gate and 0.5 pF per side, open at the start of ticks 12 and 4
VSCLKSRC sclk_src 0 pulse(0 {vdd} {tick0+7*tick-0.05n} 0.1n 0.1n {5*tick-0.1n} {8*tick})
XSCLKB sclk_src 0 0 vbench vbench sclk_b sky130_fd_sc_hd__inv_2
XSCLK sclk_b 0 0 vbench vbench sclk sky130_fd_sc_hd__inv_2
XSNP outp sclk sp 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSPP outp sclk_b sp vbench sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSNN outn sclk sn 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSPN outn sclk_b sn vbench sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCSP1 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP2 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP3 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSP4 sp vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN1 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN2 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN3 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCSN4 sn vcmb sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* loads of the framing outputs and the vcm pin
CIQ iq 0 20f
CFRAME frame 0 20f
CVCM vcm 0 50f

* records for the post
BOUTD outd 0 v=v(outp)-v(outn)
BIND ind 0 v=v(siip)-v(siin)
BQND qnd 0 v=v(sqip)-v(sqin)
BWINDOW window 0 v=((time>=twanted) && (time<tend)) ? 1 : 0

* The kit flops race internally, and larger trapezoidal steps let the tick
* counter skip at the slow corner, so this deck keeps a 0.1 ns step limit.
.option klu
.tran 0.1n {tend+0.15u}

.control
set num_threads=1
save v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd) v(vdda) i(VVDDA) i(VVDDD)
run

* framing, from the macro's own outputs
meas tran iq_period trig v(iq) val=0.9 rise=6 targ v(iq) val=0.9 rise=7
meas tran iq_high trig v(iq) val=0.9 rise=6 targ v(iq) val=0.9 fall=6
meas tran frame_period trig v(frame) val=0.9 rise=2 targ v(frame) val=0.9 rise=3

* supply currents over two frames, from frame edges
meas tran frame_start when v(frame)=0.9 rise=3
meas tran frame_stop when v(frame)=0.9 rise=5
meas tran ivdda avg i(VVDDA) from=$&frame_start to=$&frame_stop
meas tran ivddd avg i(VVDDD) from=$&frame_start to=$&frame_stop
meas tran supply avg v(vdda) from=$&frame_start to=$&frame_stop
echo "iq_period $&iq_period" > macro_framing.txt
echo "iq_high $&iq_high" >> macro_framing.txt
echo "frame_period $&frame_period" >> macro_framing.txt
echo "frame_start $&frame_start" >> macro_framing.txt
echo "frame_stop $&frame_stop" >> macro_framing.txt
echo "ivdda $&ivdda" >> macro_framing.txt
echo "ivddd $&ivddd" >> macro_framing.txt
echo "supply $&supply" >> macro_framing.txt

set wr_singlescale
set wr_vecnames
wrdata macro.dat v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd)
.endc
.end
