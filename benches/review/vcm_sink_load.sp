* vcm_sink_load: VCM recovery after DAC loads precharged to 0 V and 1.0 V
* =============================================================================
* vcm_sink_load.sp  VCM recovery after 0 V and 1.0 V loads
* =============================================================================
* Charge sharing alone moves the pin by 0.5 V x 5.12 / 105.12 = 24.4 mV.
* A 1.0 V load pushes 5.12 pF x 0.5 V = 2.56 pC into VCM; N2 cannot sink it,
* so N4 alone removes it, 2.56 pC / 12 uA = 0.21 us.
* A sink of I4 balancing a 1.0 V load every 5 us sits at
* 1.0 V - I4 x 5 us / 5.12 pF, which is below 0.5 V for any I4 above
* 0.51 uA, so the follower keeps the pin; at 12 uA it would sit at -10.7 V.

.lib @MODELS@ @PROCESS@
.include @NETLIST@
.option temp=@TEMP@
.options method=gear reltol=1e-5

* supplies and inputs
VDD            VDD             0               @VDD@
VCMIN          VCM_IN          0               0.5
IBIASLOW       VDD             IBIAS_LOW       1u
IBIASHIGH      VDD             IBIAS_HIGH      1u
VPRECHARGELOW  PRECHARGE_LOW   0               0.0
VPRECHARGEHIGH PRECHARGE_HIGH  0               1.0

* switch phases, one event every 5 us from 2 us
VSHARE         SHARE           0               PULSE(0 1 2u    1n 1n 4.7u 5u)
VCHARGE        CHARGE          0               PULSE(1 0 1.95u 1n 1n 4.8u 5u)
.model sw sw vt=0.5 vh=0.1 ron=100 roff=1e12

* load precharged to 0 V
XLOW           VDD 0 IBIAS_LOW  VCM_IN OUT_LOW  V1_LOW  refbuf_stage_vcm
CDECOUPLELOW   OUT_LOW         0               100p
CLOADLOW       LOAD_LOW        0               5.12p
SCHARGELOW     LOAD_LOW        PRECHARGE_LOW   CHARGE 0 sw
SSHARELOW      OUT_LOW         LOAD_LOW        SHARE  0 sw

* load precharged to 1.0 V
XHIGH          VDD 0 IBIAS_HIGH VCM_IN OUT_HIGH V1_HIGH refbuf_stage_vcm
CDECOUPLEHIGH  OUT_HIGH        0               100p
CLOADHIGH      LOAD_HIGH       0               5.12p
SCHARGEHIGH    LOAD_HIGH       PRECHARGE_HIGH  CHARGE 0 sw
SSHAREHIGH     OUT_HIGH        LOAD_HIGH       SHARE  0 sw

.control
set num_threads=1
op
let i4_ua = 12e6 * @m.xlow.xn4_1.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "i4_ua = $&i4_ua"

tran 2n 27u 0 @STEP@
linearize v(out_low) v(out_high)

* five events, residual from the second
let step = 2n
let first = 2u
let period = 5u
let events = 5
foreach side low high
  let out = v(out_{$side})
  let idle = out[floor(first/step + 0.5) - 1]
  let residual = 0
  let peak = 0
  let event = 0
  while event < events
    let start = floor((first + event*period)/step + 0.5)
    let settled = start + floor(2u/step + 0.5)
    let stop = start + floor(period/step + 0.5) - 1
    let final = out[stop]
    let window = out[settled, stop]
    let whole = out[start, stop]
    if event > 0
      let residual = max(residual, max(vecmax(window) - final, final - vecmin(window)))
    end
    let peak = max(peak, max(vecmax(whole) - idle, idle - vecmin(whole)))
    let event = event + 1
  end
  let residual_mv = residual * 1e3
  let peak_mv = peak * 1e3
  let drift_mv = (final - idle) * 1e3
  echo "residual_{$side}_mv = $&residual_mv"
  echo "peak_{$side}_mv = $&peak_mv"
  echo "drift_{$side}_mv = $&drift_mv"
  let residual_{$side} = residual_mv
end

let residual_worse_mv = max(residual_low, residual_high)
echo "residual_worse_mv = $&residual_worse_mv"
.endc
.end
