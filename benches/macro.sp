araqsel macro: whole macro with the phase generator as kit cells, power, framing and the sign pattern of DC inputs
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/clock_cells.sp
.include $ROOT/benches/next_stage.sp

.param sel=0
.param period={16*tick}
* unequal differential levels on the two pairs, so a slip of slot, sign or pair shows
.param idiff=0.3
.param qdiff=0.15
* The power window ends at the IQ rise of sample 13 and the pattern is read in samples 9 to 12,
* each after VCM and the common modes have settled, so the run stops right after that rise.
.param tend={tick0+13*period+8*tick}

* dc levels through 1 kohm per side
VSIIP siip 0 {vcm0+idiff/2}
VSIIN siin 0 {vcm0-idiff/2}
VSQIP sqip 0 {vcm0+qdiff/2}
VSQIN sqin 0 {vcm0-qdiff/2}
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

* The kit flops race internally, and at the slow corner steps above 0.1 ns let the tick counter
* skip. This bench runs at tt only, where a largest step of 1 ns gave the same framing and a
* power within 0.2 % of a 0.1 ns run, in about 70 % of the CPU time. The framing checks void a miscount.
.option klu
.tran 0.1n {tend} 0 1n

.control
set num_threads=1
save v(sclk) v(outd) v(iq) v(frame) v(rst_n) v(ind) v(qnd) v(vdda) i(VVDDA) i(VVDDD)
run

* VCM is within 1 mV from 0.89 us after release at 20.2 ns, so the
* framing and the power window start at the first IQ rise after 0.91 us
meas tran release when v(rst_n)=0.9 rise=1
meas tran iq_period trig v(iq) val=0.9 rise=1 td=0.91u targ v(iq) val=0.9 rise=2 td=0.91u
meas tran power_start when v(iq)=0.9 rise=1 td=0.91u
meas tran iq_high trig v(iq) val=0.9 rise=1 td=0.91u targ v(iq) val=0.9 fall=1 td=$&power_start
meas tran frame_period trig v(frame) val=0.9 rise=1 td=0.91u targ v(frame) val=0.9 rise=2 td=0.91u

* supply currents over eight samples, two frames
meas tran power_stop when v(iq)=0.9 rise=9 td=0.91u
meas tran ivdda avg i(VVDDA) from=$&power_start to=$&power_stop
meas tran ivddd avg i(VVDDD) from=$&power_start to=$&power_stop
meas tran supply avg v(vdda) from=$&power_start to=$&power_stop
echo "release $&release" > macro_framing.txt
echo "iq_period $&iq_period" >> macro_framing.txt
echo "iq_high $&iq_high" >> macro_framing.txt
echo "frame_period $&frame_period" >> macro_framing.txt
echo "power_start $&power_start" >> macro_framing.txt
echo "power_stop $&power_stop" >> macro_framing.txt
echo "ivdda $&ivdda" >> macro_framing.txt
echo "ivddd $&ivddd" >> macro_framing.txt
echo "supply $&supply" >> macro_framing.txt

set wr_singlescale
set wr_vecnames
wrdata macro.dat v(sclk) v(outd) v(iq) v(frame) v(ind) v(qnd)
.endc
.end
