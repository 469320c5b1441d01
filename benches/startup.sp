Araqsel bias start-up from a 1 us supply ramp

* supply ramp, starting at 1 us
VDDA VDDA 0 pwl(0 0 1u 0 2u {vdd})

* reference at trim code 8
XBIAS VDDA 0 0 0 0 VDDA IB_I IB_Q IBIAS araqsel_bias

* ota input diodes, four nfet_01v8 w=2 l=1 each
XLI1 IB_I IB_I 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI2 IB_I IB_I 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI3 IB_I IB_I 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLI4 IB_I IB_I 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ1 IB_Q IB_Q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ2 IB_Q IB_Q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ3 IB_Q IB_Q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQ4 IB_Q IB_Q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads as in the macro
CwIB_I IB_I 0 20f
CwIB_Q IB_Q 0 20f
CwIBIAS IBIAS 0 30f

* tester input
VMEAS IBIAS TESTER 0
VTESTER TESTER 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 20u 0 5n
wrdata startup.dat i(vmeas)
.endc

.end
