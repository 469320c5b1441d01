araqsel switches: on-resistance of the core and multiplexer switches over VCM +- 0.2 V
.include $ROOT/circuits/araqsel_core.spice
.include $ROOT/circuits/araqsel_mux.spice

.param vcm0={0.55*vdd}
.param on_sel=0 on_az=0 on_bpa=0 on_bpb=0 on_hld=0 on_hla=0 on_mux=0 on_mxb=0

VVDDA vdda 0 {vdd}
VBASE vbase 0 {vcm0}
VSWEEP sweep 0 0
EIN vin vbase sweep 0 1

* one switch closed at a time
VTPI trk_i_pi 0 {on_sel*vdd}
VTPIB trk_i_pi_b 0 {(1-on_sel)*vdd}
VAZ az_i 0 {on_az*vdd}
VBPA bp_a 0 {on_bpa*vdd}
VBPB bp_b 0 {on_bpb*vdd}
VHI hld_i 0 {on_hld*vdd}
VHA hld_a 0 {on_hla*vdd}
VMI mux_i 0 {on_mux*vdd}
VMIB mux_i_b 0 {(1-on_mux)*vdd}
VMB mux_b 0 {on_mxb*vdd}
VMBB mux_b_b 0 {(1-on_mxb)*vdd}
VOFF off 0 0
VOFFB off_b 0 {vdd}

XCORE vdda 0 vin iin qip qin vin aip ain vin aon bip vin bop vin
+ az_i hld_i trk_i_pi trk_i_pi_b off off_b off off_b off off_b
+ bp_a hld_a off off_b off off_b
+ bp_b off off off_b off off_b
+ araqsel_core
XMUX vdda 0 vin aon bop vin outp outn mux_i mux_i_b off off_b mux_b mux_b_b araqsel_mux

* far side of each switch held 1 mV below the near side
EFAR far 0 vin 0 1
VPTOP far xcore.i_top_p 1m
VPBOTA far xcore.a_bot_p 1m
VPBOTB far xcore.b_bot_p 1m
VPAIN far ain 1m
VPOUT far outp 1m

* idle terminals
RIIN iin vbase 1meg
RQIP qip vbase 1meg
RQIN qin vbase 1meg
RAIP aip vbase 1meg
RAON aon vbase 1meg
RBIP bip vbase 1meg
RBOP bop vbase 1meg
ROUTN outn vbase 1meg

.control
define ron(current) 1m/abs(current)

alterparam on_sel=1
reset
dc VSWEEP -0.2 0.2 0.01
let r = ron(i(VPTOP))
let selector_ron_max_ohm = vecmax(r)
let selector_ron_min_ohm = vecmin(r)
let selector_ron_spread_pct = 100*(vecmax(r)-vecmin(r))/vecmin(r)
print selector_ron_max_ohm selector_ron_min_ohm selector_ron_spread_pct

alterparam on_sel=0
alterparam on_az=1
reset
dc VSWEEP -0.2 0.2 0.01
let r = ron(i(VPAIN))
let autozero_ron_max_ohm = vecmax(r)
print autozero_ron_max_ohm

alterparam on_az=0
alterparam on_bpa=1
reset
dc VSWEEP -0.2 0.2 0.01
let r = ron(i(VPBOTA))
let bottom_a_ron_max_ohm = vecmax(r)
print bottom_a_ron_max_ohm

alterparam on_bpa=0
alterparam on_bpb=1
reset
dc VSWEEP -0.2 0.2 0.01
let r = ron(i(VPBOTB))
let bottom_b_ron_max_ohm = vecmax(r)
print bottom_b_ron_max_ohm

alterparam on_bpb=0
alterparam on_hld=1
reset
dc VSWEEP -0.2 0.2 0.01
let r = ron(i(VPTOP))
let hold_top_ron_max_ohm = vecmax(r)
print hold_top_ron_max_ohm

alterparam on_hld=0
alterparam on_hla=1
reset
dc VSWEEP -0.2 0.2 0.01
let r = ron(i(VPBOTA))
let hold_bottom_ron_max_ohm = vecmax(r)
print hold_bottom_ron_max_ohm

alterparam on_hla=0
alterparam on_mux=1
reset
dc VSWEEP -0.2 0.2 0.01
let r = ron(i(VPOUT))
let mux_straight_ron_max_ohm = vecmax(r)
let mux_straight_ron_spread_pct = 100*(vecmax(r)-vecmin(r))/vecmin(r)
print mux_straight_ron_max_ohm mux_straight_ron_spread_pct

alterparam on_mux=0
alterparam on_mxb=1
reset
dc VSWEEP -0.2 0.2 0.01
let r = ron(i(VPOUT))
let mux_crossed_ron_max_ohm = vecmax(r)
let mux_crossed_ron_spread_pct = 100*(vecmax(r)-vecmin(r))/vecmin(r)
print mux_crossed_ron_max_ohm mux_crossed_ron_spread_pct
.endc
.end
