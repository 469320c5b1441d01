* input stimulus of the mismatch and agreement testbenches
* Path-fit frames, driving one input pair at a time: no input (window 1), a ramp on the
* I pins (window 2) and a ramp on the Q pins (window 3). Mode 1 adds the image tone of the
* dqs testbench after them (window 4). Each pair is driven through its own source resistance.

.param mode=0
.param rsi=1k
.param rsq=1k
.param period={16*tick}

* Period k holds sample k mod 4, so first = 1 mod 4 starts the frames at n mod 4 = 1. Every
* ramp frame then ends on a sample whose Q slot takes the idle pair, because OTA Q carries a
* trace of a full-scale sample into the next one. Period 9 is the first such period after VCM
* and both OTA output common modes are within 1 mV of their final levels (1.29 us after reset
* release at the typical corner, make reset).
.param first=9
.param level=0.3
.param edge=1n
.param frame_none={tick0+first*period}
.param frame_i={frame_none+4*period}
.param frame_q={frame_i+8*period}
.param fit_end={frame_q+8*period+5*tick}

* Each ramp runs from -level to +level over its eight samples. Inputs jump in tick 8, while
* both channels hold. A jump in tick 6 would reach the bank that has just sampled, whose
* plates float until its hold starts in tick 7.
.param ramp_i_on={frame_i-period+8*tick}
.param ramp_i_off={frame_i+7*period+8*tick}
.param ramp_q_on={frame_q-period+8*tick}
.param ramp_q_off={frame_q+7*period+8*tick}
.func gate(t, a, b) {min(max((t-a)/edge, 0), 1) - min(max((t-b)/edge, 0), 1)}
.func ramp(t, a, b) {level*(2*(t-a)/(b-a)-1)*gate(t, a, b)}

* image tone of the dqs testbench, 0.8 V peak-to-peak differential, one 32-sample record
.param sel=0
.param amp=0.2
.param fin=937.5k
.param qsign={2*sel-1}
.param frame_tone={frame_q+9*period}
.param tone_on={frame_tone-period+8*tick}
.param tend={frame_tone+32*period+5*tick}
.func tonei(t) {2*amp*cos(2*pi*fin*t)*gate(t, tone_on, tend)}
.func toneq(t) {2*amp*qsign*sin(2*pi*fin*t)*gate(t, tone_on, tend)}

BIIP siip 0 v=vcm0+0.5*(ramp(time, ramp_i_on, ramp_i_off)+mode*tonei(time))
BIIN siin 0 v=vcm0-0.5*(ramp(time, ramp_i_on, ramp_i_off)+mode*tonei(time))
BQIP sqip 0 v=vcm0+0.5*(ramp(time, ramp_q_on, ramp_q_off)+mode*toneq(time))
BQIN sqin 0 v=vcm0-0.5*(ramp(time, ramp_q_on, ramp_q_off)+mode*toneq(time))
RIIP siip iip {rsi}
RIIN siin iin {rsi}
RQIP sqip qip {rsq}
RQIN sqin qin {rsq}

BIND ind 0 v=v(siip)-v(siin)
BQND qnd 0 v=v(sqip)-v(sqin)
BWINDOW window 0 v=((time>=frame_none) && (time<frame_i)) ? 1 : (((time>=frame_i) && (time<frame_q)) ? 2 : (((time>=frame_q) && (time<frame_q+8*period)) ? 3 : (((time>=frame_tone) && (time<frame_tone+32*period)) ? 4 : 0)))
