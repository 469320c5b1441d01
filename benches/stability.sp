Araqsel OTA loop gain in hold and auto-zero

.param vcm_level={0.55*vdd} rsource=1k

* supplies and references, the bias at mid trim
VDDA VDDA 0 {vdd}
VVCM VCM 0 {vcm_level}
XBIAS VDDA 0 0 0 0 VDDA IB_I_OUT IB_Q_OUT IBIAS araqsel_bias
VMI IB_I_OUT IB_I 0
VMQ IB_Q_OUT IB_Q 0
VIBIAS IBIAS 0 {vcm_level}
CwIB_I IB_I 0 20f
CwIB_Q IB_Q 0 20f

* input pairs at the common mode, through the largest source impedance
VSIG SRC 0 {vcm_level}
RIIP SRC IIP {rsource}
RIIN SRC IIN {rsource}
RQIP SRC QIP {rsource}
RQIN SRC QIN {rsource}

* phases, each a copy of VDDA whose gain the control block sets
EAZ AZ_I 0 VDDA 0 0
EHI HLD_I 0 VDDA 0 0
ETI TRK_I_PI 0 VDDA 0 0
ETIB TRK_I_PI_B 0 VDDA 0 1
EBPA BP_A 0 VDDA 0 0
EHA HLD_A 0 VDDA 0 0
ETA TRK_A_P 0 VDDA 0 0
ETAB TRK_A_P_B 0 VDDA 0 1
EBPB BP_B 0 VDDA 0 0
EHB HLD_B 0 VDDA 0 0
ETB TRK_B_P 0 VDDA 0 0
ETBB TRK_B_P_B 0 VDDA 0 1
EMI MUX_I 0 VDDA 0 0
EMIB MUX_I_B 0 VDDA 0 1
EMA MUX_A 0 VDDA 0 0
EMAB MUX_A_B 0 VDDA 0 1
EMB MUX_B 0 VDDA 0 0
EMBB MUX_B_B 0 VDDA 0 1
ECM1 CM1 0 VDDA 0 0
ECM2 CM2 0 VDDA 0 0
ESHI SH_I 0 VDDA 0 0
ESHQ SH_Q 0 VDDA 0 0
EOFF OFF_B 0 VDDA 0 1

* core, multiplexer and both otas
XCORE VDDA 0 IIP IIN QIP QIN VCM AIP AIN AOP AON BIP BIN BOP BON
+ AZ_I HLD_I TRK_I_PI TRK_I_PI_B 0 OFF_B 0 OFF_B 0 OFF_B
+ BP_A HLD_A TRK_A_P TRK_A_P_B 0 OFF_B
+ BP_B HLD_B TRK_B_P TRK_B_P_B 0 OFF_B araqsel_core
XMUX VDDA 0 AOP AON BOP BON OUTP OUTN MUX_I MUX_I_B MUX_A MUX_A_B MUX_B MUX_B_B araqsel_mux
XOTAI VDDA 0 AIP AIN AOP_O AON_O VCM IB_I CM1 CM2 SH_I CMFB_I CMCTL_I araqsel_ota
XOTAQ VDDA 0 BIP BIN BOP_O BON_O VCM IB_Q CM1 CM2 SH_Q CMFB_Q CMCTL_Q araqsel_ota

* next stage: sampling gate and 0.5 pF per side
XNSPN OUTP VDDA NSP 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNSPP OUTP 0 NSP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNSNN OUTN VDDA NSN 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNSNP OUTN 0 NSN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
CNSP NSP VCM 0.5p
CNSN NSN VCM 0.5p
RNSP NSP VCM 1g
RNSN NSN VCM 1g

* loop breaks: series voltage and shunt current injection (Middlebrook)
VXIP AOP AOP_O dc 0 ac 0 0
VXIN AON AON_O dc 0 ac 0 180
IZIP 0 AOP dc 0 ac 0 0
IZIN 0 AON dc 0 ac 0 180
VXQP BOP BOP_O dc 0 ac 0 0
VXQN BON BON_O dc 0 ac 0 180
IZQP 0 BOP dc 0 ac 0 0
IZQN 0 BON dc 0 ac 0 180
VXCI CMCTL_I CMFB_I dc 0 ac 0
IZCI 0 CMCTL_I dc 0 ac 0
VXCQ CMCTL_Q CMFB_Q dc 0 ac 0
IZCQ 0 CMCTL_Q dc 0 ac 0

* stored charge at dc
* the hold capacitors and the cmfb sense node have no dc path, so huge inductors set the operating
* point that the switched charge would leave (inputs at the output level, cmfb at IB plus the output
* common-mode error) and are open circuits over the analysed band
LDIP AOP AIN 1g
LDIN AON AIP 1g
LDQP BOP BIN 1g
LDQN BON BIP 1g
LCI CMFB_I SVI 1g
LCQ CMFB_Q SVQ 1g
BSVI SVI 0 V=max(0.2, v(IB_I)+(v(AOP)+v(AON))/2-v(VCM))
BSVQ SVQ 0 V=max(0.2, v(IB_Q)+(v(BOP)+v(BON))/2-v(VCM))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set noaskquit

* ticks 7-12: i held and multiplexed, bank a held, bank b tracking, cm2
alter ehi gain=1
alter eha gain=1
alter ebpb gain=1
alter etb gain=1
alter etbb gain=0
alter emi gain=1
alter emib gain=0
alter ecm2 gain=1
op
let bias_i = i(vmi) * 1e6
let bias_q = i(vmq) * 1e6
echo "bias_i_ua = $&bias_i"
echo "bias_q_ua = $&bias_q"

alter vxip acmag=0.5
alter vxin acmag=0.5
ac dec 40 10k 3g
alter vxip acmag=0
alter vxin acmag=0
alter izip acmag=0.5
alter izin acmag=0.5
ac dec 40 10k 3g
alter izip acmag=0
alter izin acmag=0
let tv = -(ac1.aop_o-ac1.aon_o)/(ac1.aop-ac1.aon)
let iy = -(ac2.vxip#branch-ac2.vxin#branch)
let ti = -iy/(iy+1)
wrdata loop_i_hold_mux.txt tv ti

alter vxqp acmag=0.5
alter vxqn acmag=0.5
ac dec 40 10k 3g
alter vxqp acmag=0
alter vxqn acmag=0
alter izqp acmag=0.5
alter izqn acmag=0.5
ac dec 40 10k 3g
alter izqp acmag=0
alter izqn acmag=0
let tv = -(ac3.bop_o-ac3.bon_o)/(ac3.bop-ac3.bon)
let iy = -(ac4.vxqp#branch-ac4.vxqn#branch)
let ti = -iy/(iy+1)
wrdata loop_q_hold_cm2.txt tv ti

alter vxci acmag=1
ac dec 40 10k 3g
alter vxci acmag=0
alter izci acmag=1
ac dec 40 10k 3g
alter izci acmag=0
let tv = -ac5.cmfb_i/ac5.cmctl_i
let iy = -ac6.vxci#branch
let ti = -iy/(iy+1)
wrdata loop_cm_i_hold_mux.txt tv ti

alter vxcq acmag=1
ac dec 40 10k 3g
alter vxcq acmag=0
alter izcq acmag=1
ac dec 40 10k 3g
alter izcq acmag=0
let tv = -ac7.cmfb_q/ac7.cmctl_q
let iy = -ac8.vxcq#branch
let ti = -iy/(iy+1)
wrdata loop_cm_q_hold_cm2.txt tv ti

* ticks 13-14: as above with the multiplexer open, so ota i sees its lightest hold load
alter emi gain=0
alter emib gain=1
alter vxip acmag=0.5
alter vxin acmag=0.5
ac dec 40 10k 3g
alter vxip acmag=0
alter vxin acmag=0
alter izip acmag=0.5
alter izin acmag=0.5
ac dec 40 10k 3g
alter izip acmag=0
alter izin acmag=0
let tv = -(ac9.aop_o-ac9.aon_o)/(ac9.aop-ac9.aon)
let iy = -(ac10.vxip#branch-ac10.vxin#branch)
let ti = -iy/(iy+1)
wrdata loop_i_hold_idle.txt tv ti

alter vxci acmag=1
ac dec 40 10k 3g
alter vxci acmag=0
alter izci acmag=1
ac dec 40 10k 3g
alter izci acmag=0
let tv = -ac11.cmfb_i/ac11.cmctl_i
let iy = -ac12.vxci#branch
let ti = -iy/(iy+1)
wrdata loop_cm_i_hold_idle.txt tv ti

* tick 15: i shorted, bank a multiplexed, no cmfb phase
alter ehi gain=0
alter eshi gain=1
alter ecm2 gain=0
alter ema gain=1
alter emab gain=0
alter vxqp acmag=0.5
alter vxqn acmag=0.5
ac dec 40 10k 3g
alter vxqp acmag=0
alter vxqn acmag=0
alter izqp acmag=0.5
alter izqn acmag=0.5
ac dec 40 10k 3g
alter izqp acmag=0
alter izqn acmag=0
let tv = -(ac13.bop_o-ac13.bon_o)/(ac13.bop-ac13.bon)
let iy = -(ac14.vxqp#branch-ac14.vxqn#branch)
let ti = -iy/(iy+1)
wrdata loop_q_hold_gap.txt tv ti

alter vxcq acmag=1
ac dec 40 10k 3g
alter vxcq acmag=0
alter izcq acmag=1
ac dec 40 10k 3g
alter izcq acmag=0
let tv = -ac15.cmfb_q/ac15.cmctl_q
let iy = -ac16.vxcq#branch
let ti = -iy/(iy+1)
wrdata loop_cm_q_hold_gap.txt tv ti

* ticks 0-4: i in auto-zero and tracking, bank a still held and multiplexed, cm1
alter eshi gain=0
alter eaz gain=1
alter eti gain=1
alter etib gain=0
alter ecm1 gain=1
op

alter vxip acmag=0.5
alter vxin acmag=0.5
ac dec 40 10k 3g
alter vxip acmag=0
alter vxin acmag=0
alter izip acmag=0.5
alter izin acmag=0.5
ac dec 40 10k 3g
alter izip acmag=0
alter izin acmag=0
let tv = -(ac17.aop_o-ac17.aon_o)/(ac17.aop-ac17.aon)
let iy = -(ac18.vxip#branch-ac18.vxin#branch)
let ti = -iy/(iy+1)
wrdata loop_i_autozero.txt tv ti

alter vxci acmag=1
ac dec 40 10k 3g
alter vxci acmag=0
alter izci acmag=1
ac dec 40 10k 3g
alter izci acmag=0
let tv = -ac19.cmfb_i/ac19.cmctl_i
let iy = -ac20.vxci#branch
let ti = -iy/(iy+1)
wrdata loop_cm_i_autozero.txt tv ti

alter vxqp acmag=0.5
alter vxqn acmag=0.5
ac dec 40 10k 3g
alter vxqp acmag=0
alter vxqn acmag=0
alter izqp acmag=0.5
alter izqn acmag=0.5
ac dec 40 10k 3g
alter izqp acmag=0
alter izqn acmag=0
let tv = -(ac21.bop_o-ac21.bon_o)/(ac21.bop-ac21.bon)
let iy = -(ac22.vxqp#branch-ac22.vxqn#branch)
let ti = -iy/(iy+1)
wrdata loop_q_hold_mux.txt tv ti

alter vxcq acmag=1
ac dec 40 10k 3g
alter vxcq acmag=0
alter izcq acmag=1
ac dec 40 10k 3g
alter izcq acmag=0
let tv = -ac23.cmfb_q/ac23.cmctl_q
let iy = -ac24.vxcq#branch
let ti = -iy/(iy+1)
wrdata loop_cm_q_hold_cm1.txt tv ti
.endc

.end
