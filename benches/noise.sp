Araqsel OTA output noise in hold, estimated from .noise

.param vcm_level={0.55*vdd} rsource=1k

* supplies and references, the bias at mid trim
VDDA VDDA 0 {vdd}
VVCM VCM 0 {vcm_level}
XBIAS VDDA 0 0 0 0 VDDA IB_I IB_Q IBIAS araqsel_bias
VIBIAS IBIAS 0 {vcm_level}
CwIB_I IB_I 0 20f
CwIB_Q IB_Q 0 20f

* input pairs at the common mode, through the largest source impedance
VSIG SRC 0 {vcm_level} ac 1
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

* core, multiplexer and both otas, each ota closed through its hold capacitors
XCORE VDDA 0 IIP IIN QIP QIN VCM AIP AIN AOP AON BIP BIN BOP BON
+ AZ_I HLD_I TRK_I_PI TRK_I_PI_B 0 OFF_B 0 OFF_B 0 OFF_B
+ BP_A HLD_A TRK_A_P TRK_A_P_B 0 OFF_B
+ BP_B HLD_B TRK_B_P TRK_B_P_B 0 OFF_B araqsel_core
XMUX VDDA 0 AOP AON BOP BON OUTP OUTN MUX_I MUX_I_B MUX_A MUX_A_B MUX_B MUX_B_B araqsel_mux
XOTAI VDDA 0 AIP AIN AOP AON VCM IB_I CM1 CM2 SH_I CMFB_I CMFB_I araqsel_ota
XOTAQ VDDA 0 BIP BIN BOP BON VCM IB_Q CM1 CM2 SH_Q CMFB_Q CMFB_Q araqsel_ota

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
* the hold capacitors and the cmfb sense node have no dc path, so huge inductors set the operating
* point that the switched charge would leave, and are open circuits over the integrated band
LDIP AOP AIN 1g
LDIN AON AIP 1g
LDQP BOP BIN 1g
LDQN BON BIP 1g
LCI CMFB_I SVI 1g
LCQ CMFB_Q SVQ 1g
BSVI SVI 0 V=max(0.2, v(IB_I)+(v(AOP)+v(AON))/2-v(VCM))
BSVQ SVQ 0 V=max(0.2, v(IB_Q)+(v(BOP)+v(BON))/2-v(VCM))

* poly check: a kit res_high_po and a plain resistor of about the same value, each across 1 pF,
* must integrate to the same kT/C if the kit's resistor makes thermal noise
XRPOLY PPOLY 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
CPOLY PPOLY 0 1p
RPLAIN PPLAIN 0 57k
CPLAIN PPLAIN 0 1p

* absolute temperature of the run, for the next stage's own kT/C
BKELVIN KELVIN 0 V=temper+273.15

.control
set num_threads=1
set noaskquit
* KLU gives wrong .noise results, so the sparse solver is forced
option sparse

op
let kelvin = v(kelvin)
let next_stage = sqrt(2 * 1.380649e-23 * kelvin / 0.5e-12)
set next_stage = "$&next_stage"

* the noise on the next stage's capacitors holds their own kT/C from every switch and resistor
* in series with them, so that part is removed and the rest is the OTA's.
* the band starts at 1 kHz and keeps the flicker noise that auto-zero and chopping partly remove,
* and .noise sees one phase held for good, so the figures are an estimate for the clocked circuit

* ticks 7-12: i held and multiplexed, bank a held, bank b tracking, cm2
alter ehi gain=1
alter eha gain=1
alter ebpb gain=1
alter etb gain=1
alter etbb gain=0
alter emi gain=1
alter emib gain=0
alter ecm2 gain=1
noise v(nsp, nsn) vsig dec 20 1k 10g
let sampled_uv = onoise_total * 1e6
let ota_uv = sqrt(onoise_total^2 - $next_stage^2) * 1e6
echo "sampled_noise_i_uv = $&sampled_uv"
echo "ota_noise_i_uv = $&ota_uv"

* ticks 0-4: i in auto-zero, bank a held and multiplexed, cm1
alter ehi gain=0
alter emi gain=0
alter emib gain=1
alter ecm2 gain=0
alter eaz gain=1
alter eti gain=1
alter etib gain=0
alter ema gain=1
alter emab gain=0
alter ecm1 gain=1
noise v(nsp, nsn) vsig dec 20 1k 10g
let sampled_uv = onoise_total * 1e6
let ota_uv = sqrt(onoise_total^2 - $next_stage^2) * 1e6
echo "sampled_noise_q_uv = $&sampled_uv"
echo "ota_noise_q_uv = $&ota_uv"

noise v(ppoly) vsig dec 20 1k 10g
set poly = "$&onoise_total"
noise v(pplain) vsig dec 20 1k 10g
let ratio = $poly / onoise_total
let poly_uv = $poly * 1e6
echo "poly_noise_uv = $&poly_uv"
echo "poly_noise_ratio = $&ratio"
* a kit resistor that lost its thermal noise voids the run
if ratio < 0.9 or ratio > 1.1
  echo "Error: res_high_po gives $&ratio of a plain resistor's noise"
end
let next_stage_uv = $next_stage * 1e6
echo "next_stage_ktc_uv = $&next_stage_uv"
.endc

.end
