araqsel macro_tone: whole macro with the phase generator as kit cells, wanted tone, 32-sample coherent record
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/araqsel.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/clock_cells.sp
.include $ROOT/benches/next_stage.sp

.param sel=0
.param amp=0.2
.param fin=937.5k
.param qsign={1-2*sel}
* The record starts 1.58 us after release, once the common modes have settled at every
* corner (1.49 us at slow in the reset bench), and ends with its last Q capture.
.param twanted={1.5/fin}
.param tend={twanted+3.2u+0.1u}

* quadrature tone through 1 kohm per side
BIIP siip 0 v=vcm0+amp*cos(2*pi*fin*time)
BIIN siin 0 v=vcm0-amp*cos(2*pi*fin*time)
BQIP sqip 0 v=vcm0+amp*qsign*sin(2*pi*fin*time)
BQIN sqin 0 v=vcm0-amp*qsign*sin(2*pi*fin*time)
RIIP siip iip 1k
RIIN siin iin 1k
RQIP sqip qip 1k
RQIN sqin qin 1k

XARAQSEL vdda vddd 0 iip iin qip qin outp outn vcm ibias clk rst_n sel
+ trim0 trim1 trim2 trim3 iq frame araqsel

* records for the post; the output is read at the macro's pins, ahead of the next stage's own charge injection
BOUTD outd 0 v=v(outp)-v(outn)
BIND ind 0 v=v(siip)-v(siin)
BQND qnd 0 v=v(sqip)-v(sqin)
BWINDOW window 0 v=((time>=twanted) && (time<twanted+3.2u)) ? 1 : 0

* The kit flops race internally, and larger trapezoidal steps let the tick
* counter skip at the slow corner, so this deck keeps a 0.1 ns step limit.
.option klu
.tran 0.1n {tend}

.control
set num_threads=1
save v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd) v(vcm)
run
set wr_singlescale
set wr_vecnames
wrdata macro_tone.dat v(sclk) v(outd) v(iq) v(frame) v(window) v(ind) v(qnd) v(vcm)
.endc
.end
