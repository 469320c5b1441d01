# Bias start-up

The first start-up of araqsel_bias pulled SU up through a stack of long PMOS devices whose gates sat on the CTAT node X. During a 1 us supply ramp the gate capacitance of the stack coupled X up to about 0.5 V, which turned the stack off before the core had started. At the slow corner the core then took more than 9 us to start. After start-up, the stack channel charge kept flowing into X for several microseconds and held IBIAS about 5% low.

The stack is now eight narrow devices (w=0.42, l=7.9), which cuts its gate area by a factor of six. A 50 fF MIM capacitor from VDDA to SU starts the core during a fast ramp, and the stack still covers a slow one. The startup bench now reads 3.5 to 4.0 us at the three corners. A 1 ms ramp, run outside CI, also starts at every corner.

Note that pfet_01v8 at w=0.42 and l=20 fails the BSIM parameter check at the slow and fast corners (Pclm is negative), so the stack stays in the bin below l=8.
