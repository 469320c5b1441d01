araqsel macro: whole macro with the phase generator as kit cells, converting, power and framing
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/next_stage.sp

.param sel=0
.param amp=0.2
.param fin=937.5k
.param twanted={0.5/fin}
.param tend={twanted+3.2u}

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
