Araqsel OTA headroom and DC gain in hold and auto-zero

.param vcm_level={0.55*vdd} rsource=1k

* supplies and references
* the bias is the trimmed 10 uA from ideal sources, so the margins do not move with the untrimmed reference
VDDA VDDA 0 {vdd}
VVCM VCM 0 {vcm_level}
IBI VDDA IB_I 10u
IBQ VDDA IB_Q 10u

* input pairs at the source common mode
VSIG SRC 0 {vcm_level}
RIIP SRC IIP {rsource}
RIIN SRC IIN {rsource}
RQIP SRC QIP {rsource}
RQIN SRC QIN {rsource}

* phases, each a copy of VDDA whose gain the control block sets
EAZ AZ_I 0 VDDA 0 0
EHI HLD_I 0 VDDA 0 1
ETI TRK_I_PI 0 VDDA 0 0
ETIB TRK_I_PI_B 0 VDDA 0 1
EHA HLD_A 0 VDDA 0 1
EBPB BP_B 0 VDDA 0 1
ETB TRK_B_P 0 VDDA 0 1
ETBB TRK_B_P_B 0 VDDA 0 0
EMI MUX_I 0 VDDA 0 1
EMIB MUX_I_B 0 VDDA 0 0
ECM1 CM1 0 VDDA 0 0
ECM2 CM2 0 VDDA 0 1
EOFF OFF_B 0 VDDA 0 1

* core, multiplexer and both otas
XCORE VDDA 0 IIP IIN QIP QIN VCM AIP AIN AOP AON BIP BIN BOP BON
+ AZ_I HLD_I TRK_I_PI TRK_I_PI_B 0 OFF_B 0 OFF_B 0 OFF_B
+ 0 HLD_A 0 OFF_B 0 OFF_B
+ BP_B 0 TRK_B_P TRK_B_P_B 0 OFF_B araqsel_core
XMUX VDDA 0 AOP AON BOP BON OUTP OUTN MUX_I MUX_I_B 0 OFF_B 0 OFF_B araqsel_mux
XOTAI VDDA 0 AIP AIN AOP_O AON_O VCM IB_I CM1 CM2 0 CMFB_I CMFB_I araqsel_ota
XOTAQ VDDA 0 BIP BIN BOP_O BON_O VCM IB_Q CM1 CM2 0 CMFB_Q CMFB_Q araqsel_ota

* next stage: sampling gate and 0.5 pF per side
XNSPN OUTP VDDA NSP 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNSPP OUTP 0 NSP VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNSNN OUTN VDDA NSN 0 sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNSNP OUTN 0 NSN VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
CNSP NSP VCM 0.5p
CNSN NSN VCM 0.5p
RNSP NSP VCM 1g
RNSN NSN VCM 1g

* ac drive for the gain, in series with each output
VXIP AOP AOP_O dc 0 ac 0.5 0
VXIN AON AON_O dc 0 ac 0.5 180
VXQP BOP BOP_O dc 0 ac 0.5 0
VXQN BON BON_O dc 0 ac 0.5 180

* stored charge at dc
* the hold capacitors and the cmfb sense node have no dc path, so huge inductors stand in for the
* charge that the switches leave there, and the series sources set the input common mode and the
* differential output
LDIP AOP DIP 1g
LDIN AON DIN 1g
LDQP BOP DQP 1g
LDQN BON DQN 1g
VDIP DIP AIN 0
VDIN DIN AIP 0
VDQP DQP BIN 0
VDQN DQN BIP 0
LCI CMFB_I SVI 1g
LCQ CMFB_Q SVQ 1g
BSVI SVI 0 V=max(0.2, v(IB_I)+(v(AOP)+v(AON))/2-v(VCM))
BSVQ SVQ 0 V=max(0.2, v(IB_Q)+(v(BOP)+v(BON))/2-v(VCM))

.control
set num_threads=1
set noaskquit

* source common mode against VCM, and the ota input common mode that it leaves in hold
set cases = ( hold_hi hold_lo az_hi az_lo )
set sources = ( 0.05 -0.05 0.05 -0.05 )
set inputs = ( -0.045 0.045 0 0 )
set azs = ( 0 0 1 1 )

let case_index = 1
while case_index <= 4
  set index = $&case_index
  set case = $cases[$index]
  set input = $inputs[$index]
  set az = $azs[$index]
  let hold = 1 - $az

  * ticks 7-12 in hold, ticks 0-4 in auto-zero
  alter eaz gain=$az
  alter ehi gain=$&hold
  alter eti gain=$az
  alter etib gain=$&hold
  alter emi gain=$&hold
  alter emib gain=$az
  alter ecm1 gain=$az
  alter ecm2 gain=$&hold
  alter vdip dc=0
  alter vdin dc=0
  alter vdqp dc=0
  alter vdqn dc=0
  op
  let source_level = v(vcm) + $sources[$index]
  alter vsig dc=$&source_level

  * the input offset is set against VCM, so remove the output common-mode error from it
  let input_level = $input - ((v(aop) + v(aon)) / 2 - v(vcm)) * hold
  set input = "$&input_level"

  * gain and swing margins at the output common mode and at plus and minus 0.2 V per side
  * every analysis opens a new plot, so results are carried in variables
  set gain_low = 1000
  set gain_q_low = 1000
  set swing_high = 10
  set swing_low = 10
  foreach swing 0 0.4 -0.4
    let half_swing = $swing / 2 * hold
    let offset_p = half_swing - $input
    let offset_n = -half_swing - $input
    alter vdip dc=$&offset_p
    alter vdin dc=$&offset_n
    alter vdqp dc=$&offset_p
    alter vdqn dc=$&offset_n
    ac lin 1 10 10
    let gain = db(mag((aop_o - aon_o) / (aip - ain)))
    let gain_q = db(mag((bop_o - bon_o) / (bip - bin)))
    let low = min(gain, $gain_low)
    set gain_low = "$&low"
    let low = min(gain_q, $gain_q_low)
    set gain_q_low = "$&low"
    if $swing = 0
      set gain_mid = "$&gain"
    end

    * a positive swing lifts outp toward its pmos stack and lowers outn onto its nmos stack
    if $swing > 0
      let high = min(@m.xotai.xkp.msky130_fd_pr__pfet_01v8[vds] - @m.xotai.xkp.msky130_fd_pr__pfet_01v8[vdsat], @m.xotai.xlp.msky130_fd_pr__pfet_01v8[vds] - @m.xotai.xlp.msky130_fd_pr__pfet_01v8[vdsat])
      let low = min(@m.xotai.xcp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xotai.xcp.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xotai.xip.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xotai.xip.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    else
      let high = min(@m.xotai.xkn.msky130_fd_pr__pfet_01v8[vds] - @m.xotai.xkn.msky130_fd_pr__pfet_01v8[vdsat], @m.xotai.xln.msky130_fd_pr__pfet_01v8[vds] - @m.xotai.xln.msky130_fd_pr__pfet_01v8[vdsat])
      let low = min(@m.xotai.xcn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xotai.xcn.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xotai.xin.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xotai.xin.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    end
    if $swing <> 0
      let high = min(high, $swing_high)
      set swing_high = "$&high"
      let low = min(low, $swing_low)
      set swing_low = "$&low"
    end
  end

  * operating point at the output common mode
  let offset = -$input
  alter vdip dc=$&offset
  alter vdin dc=$&offset
  alter vdqp dc=$&offset
  alter vdqn dc=$&offset
  op
  let input_cm = (v(aip) + v(ain)) / 2 - v(vcm)
  let output_cm = (v(aop) + v(aon)) / 2 - v(vcm)
  let tail_vds = @m.xotai.xtf1.msky130_fd_pr__nfet_01v8[vds]
  let tail_margin = min(@m.xotai.xtf1.msky130_fd_pr__nfet_01v8[vds] - @m.xotai.xtf1.msky130_fd_pr__nfet_01v8[vdsat], @m.xotai.xtc1.msky130_fd_pr__nfet_01v8[vds] - @m.xotai.xtc1.msky130_fd_pr__nfet_01v8[vdsat])
  let pair_margin = @m.xotai.xip.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xotai.xip.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let cascode_n_margin = @m.xotai.xcp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xotai.xcp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let cascode_p_margin = @m.xotai.xkp.msky130_fd_pr__pfet_01v8[vds] - @m.xotai.xkp.msky130_fd_pr__pfet_01v8[vdsat]
  let load_margin = @m.xotai.xlp.msky130_fd_pr__pfet_01v8[vds] - @m.xotai.xlp.msky130_fd_pr__pfet_01v8[vdsat]
  let bias_margin = @m.xotai.xdn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xotai.xdn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  foreach device xb1 xsb xsc
    let bias_margin = min(bias_margin, @m.xotai.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xotai.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  end
  foreach device xbk xbl xdc xsn
    let bias_margin = min(bias_margin, @m.xotai.{$device}.msky130_fd_pr__pfet_01v8[vds] - @m.xotai.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  end

  echo "input_cm_offset_{$case}_v = $&input_cm"
  echo "output_cm_offset_{$case}_v = $&output_cm"
  echo "tail_vds_{$case}_v = $&tail_vds"
  echo "tail_margin_{$case}_v = $&tail_margin"
  echo "pair_margin_{$case}_v = $&pair_margin"
  echo "cascode_n_margin_{$case}_v = $&cascode_n_margin"
  echo "cascode_p_margin_{$case}_v = $&cascode_p_margin"
  echo "load_margin_{$case}_v = $&load_margin"
  echo "bias_margin_{$case}_v = $&bias_margin"
  echo "dc_gain_{$case}_db = $gain_mid"

  * the q channel holds in the same ticks, so its ota is reported with the hold cases
  if $az = 0
    let tail_q = min(@m.xotaq.xtf1.msky130_fd_pr__nfet_01v8[vds] - @m.xotaq.xtf1.msky130_fd_pr__nfet_01v8[vdsat], @m.xotaq.xtc1.msky130_fd_pr__nfet_01v8[vds] - @m.xotaq.xtc1.msky130_fd_pr__nfet_01v8[vdsat])
    echo "swing_margin_high_{$case}_v = $swing_high"
    echo "swing_margin_low_{$case}_v = $swing_low"
    echo "dc_gain_swing_{$case}_db = $gain_low"
    echo "tail_margin_q_{$case}_v = $&tail_q"
    echo "dc_gain_swing_q_{$case}_db = $gain_q_low"
  end

  let case_index = case_index + 1
end

let supply = -i(vdda) * v(vdda) * 1e6
echo "supply_power_uw = $&supply"
.endc

.end
