Araqsel OTA Q output offset in hold, and the share of each device

.param vcm_level={0.55*vdd} rsource=1k

* supplies and references, the bias at mid trim
VDDA VDDA 0 {vdd}
VVCM VCM 0 {vcm_level}
XBIAS VDDA 0 0 0 0 VDDA IB_I IB_Q IBIAS araqsel_bias
VIBIAS IBIAS 0 {vcm_level}
CwIB_I IB_I 0 20f
CwIB_Q IB_Q 0 20f

* input pairs at the common mode, through the largest source impedance
VSIG SRC 0 {vcm_level}
RIIP SRC IIP {rsource}
RIIN SRC IIN {rsource}
RQIP SRC QIP {rsource}
RQIN SRC QIN {rsource}

* phases of ticks 7-12: i held and multiplexed, bank a held, bank b tracking, cm2
EHI HLD_I 0 VDDA 0 1
EHA HLD_A 0 VDDA 0 1
EBPB BP_B 0 VDDA 0 1
ETB TRK_B_P 0 VDDA 0 1
EMI MUX_I 0 VDDA 0 1
ECM2 CM2 0 VDDA 0 1
EOFF OFF_B 0 VDDA 0 1

* core, multiplexer and both otas
XCORE VDDA 0 IIP IIN QIP QIN VCM AIP AIN AOP AON BIP BIN BOP BON
+ 0 HLD_I 0 OFF_B 0 OFF_B 0 OFF_B 0 OFF_B
+ 0 HLD_A 0 OFF_B 0 OFF_B
+ BP_B 0 TRK_B_P 0 0 OFF_B araqsel_core
XMUX VDDA 0 AOP AON BOP BON OUTP OUTN MUX_I 0 0 OFF_B 0 OFF_B araqsel_mux
XOTAI VDDA 0 AIP AIN AOP AON VCM IB_I 0 CM2 0 CMFB_I CMFB_I araqsel_ota
XOTAQ VDDA 0 BIP BIN BOP BON VCM IB_Q 0 CM2 0 CMFB_Q CMFB_Q araqsel_ota

* next stage: sampling gate and 0.5 pF per side
XNSPN OUTP VDDA NSP 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNSPP OUTP 0 NSP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNSNN OUTN VDDA NSN 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNSNP OUTN 0 NSN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
CNSP NSP VCM 0.5p
CNSN NSN VCM 0.5p
RNSP NSP VCM 1g
RNSN NSN VCM 1g

* stored charge at dc
* the hold capacitors and the cmfb sense node have no dc path, so each output is tied to the input that
* its capacitor feeds back to, and the cmfb node sits at IB plus the output common-mode error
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
set noaskquit

* pelgrom threshold constants of the kit, V um
set avt_n = 3.356e-3
set avt_lvt = 5.456e-3
set avt_p = 5.856e-3

op
let offset = (v(bop) - v(bon)) * 1e3
echo "output_offset_mv = $&offset"
set offset = "$&offset"

* each device's threshold is moved by 1 mV, and the output shift times its pelgrom sigma is its share
* the bank that holds across ota q in the other half of the frame sees the same offset inverted
set step = 1e-3
set total = 0
set groups = ( nfet_01v8 nfet_01v8_lvt pfet_01v8 )
set constants = ( $avt_n $avt_lvt $avt_p )
set members_1 = ( xb1 xb2 xb3 xb4 xtf1 xtf2 xtf3 xtf4 xtf5 xtf6 xtf7 xtf8 xtf9 xtf10 xtf11 xtf12 xtf13 xtf14 xtc1 xtc2 xtc3 xtc4 xtc5 xtc6 xtc7 xtc8 xtc9 xtc10 xtc11 xtc12 xtc13 xtc14 xsb xsc )
set members_2 = ( xip xin xcp xcn xdn )
set members_3 = ( xlp xln xkp xkn xbk xbl xdc xsn )

set index = 1
while $index <= 3
  set model = $groups[$index]
  set avt = $constants[$index]
  if $index = 1
    set members = ( $members_1 )
  end
  if $index = 2
    set members = ( $members_2 )
  end
  if $index = 3
    set members = ( $members_3 )
  end
  foreach device $members
    let threshold = @m.xotaq.{$device}.msky130_fd_pr__{$model}[delvto]
    let area = @m.xotaq.{$device}.msky130_fd_pr__{$model}[w] * @m.xotaq.{$device}.msky130_fd_pr__{$model}[l] * 1e12
    let sigma = $avt / sqrt(area)
    set threshold = "$&threshold"
    set sigma = "$&sigma"
    let moved = $threshold + $step
    alter @m.xotaq.{$device}.msky130_fd_pr__{$model}[delvto] = $&moved
    op
    let share = ((v(bop) - v(bon)) * 1e3 - $offset) / $step * $sigma
    alter @m.xotaq.{$device}.msky130_fd_pr__{$model}[delvto] = $threshold
    let total = $total + share * share
    set total = "$&total"
    echo "offset_share_{$device}_mv = $&share"
  end
  let next = $index + 1
  set index = "$&next"
end

let sigma = sqrt($total)
echo "output_offset_sigma_mv = $&sigma"

* input pair loading on the hold capacitor
op
let gate = @m.xotaq.xip.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e15
let pair_gm = @m.xotaq.xip.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let load_gm = @m.xotaq.xlp.msky130_fd_pr__pfet_01v8[gm] * 1e6
echo "pair_gate_ff = $&gate"
echo "pair_gm_us = $&pair_gm"
echo "load_gm_us = $&load_gm"
.endc

.end
