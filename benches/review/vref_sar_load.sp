* vref_sar_load: VREF level against idle under binary and full DAC loads
* =============================================================================
* vref_sar_load.sp  VREF level under binary and full loads
* =============================================================================
* A full load at 0 V pulls the pin down by 1.0 V x 5.12 / 105.12 = 48.7 mV;
* the binary pattern halves the load at each of the ten events of a
* conversion, from 5.12 pF down to 0.01 pF.

.lib @MODELS@ @PROCESS@
.include @NETLIST@
.option temp=@TEMP@
.options method=gear reltol=1e-5

* supplies and inputs
VDD            VDD             0               @VDD@
VREFIN         VREF_IN         0               1.0
IBIASBINARY    VDD             IBIAS_BINARY    1u
IBIASFULL      VDD             IBIAS_FULL      1u

* precharge to 0 V before every event
VCHARGE        CHARGE          0               PULSE(1 0 1.95u 1n 1n 4.8u 5u)
.model sw sw vt=0.5 vh=0.1 ron=100 roff=1e12

* binary load, one capacitor per event
XBINARY        VDD 0 IBIAS_BINARY VREF_IN OUT_BINARY V1_BINARY refbuf_stage_vref
CDECOUPLE      OUT_BINARY      0               100p
VSHARE0        SHARE0          0               PULSE(0 1 2u  1n 1n 4.7u 1)
VSHARE1        SHARE1          0               PULSE(0 1 7u  1n 1n 4.7u 1)
VSHARE2        SHARE2          0               PULSE(0 1 12u 1n 1n 4.7u 1)
VSHARE3        SHARE3          0               PULSE(0 1 17u 1n 1n 4.7u 1)
VSHARE4        SHARE4          0               PULSE(0 1 22u 1n 1n 4.7u 1)
VSHARE5        SHARE5          0               PULSE(0 1 27u 1n 1n 4.7u 1)
VSHARE6        SHARE6          0               PULSE(0 1 32u 1n 1n 4.7u 1)
VSHARE7        SHARE7          0               PULSE(0 1 37u 1n 1n 4.7u 1)
VSHARE8        SHARE8          0               PULSE(0 1 42u 1n 1n 4.7u 1)
VSHARE9        SHARE9          0               PULSE(0 1 47u 1n 1n 4.7u 1)
CLOAD0         LOAD0           0               5.12p
CLOAD1         LOAD1           0               2.56p
CLOAD2         LOAD2           0               1.28p
CLOAD3         LOAD3           0               0.64p
CLOAD4         LOAD4           0               0.32p
CLOAD5         LOAD5           0               0.16p
CLOAD6         LOAD6           0               0.08p
CLOAD7         LOAD7           0               0.04p
CLOAD8         LOAD8           0               0.02p
CLOAD9         LOAD9           0               0.01p
SCHARGE0       LOAD0           0               CHARGE 0 sw
SCHARGE1       LOAD1           0               CHARGE 0 sw
SCHARGE2       LOAD2           0               CHARGE 0 sw
SCHARGE3       LOAD3           0               CHARGE 0 sw
SCHARGE4       LOAD4           0               CHARGE 0 sw
SCHARGE5       LOAD5           0               CHARGE 0 sw
SCHARGE6       LOAD6           0               CHARGE 0 sw
SCHARGE7       LOAD7           0               CHARGE 0 sw
SCHARGE8       LOAD8           0               CHARGE 0 sw
SCHARGE9       LOAD9           0               CHARGE 0 sw
SSHARE0        OUT_BINARY      LOAD0           SHARE0 0 sw
SSHARE1        OUT_BINARY      LOAD1           SHARE1 0 sw
SSHARE2        OUT_BINARY      LOAD2           SHARE2 0 sw
SSHARE3        OUT_BINARY      LOAD3           SHARE3 0 sw
SSHARE4        OUT_BINARY      LOAD4           SHARE4 0 sw
SSHARE5        OUT_BINARY      LOAD5           SHARE5 0 sw
SSHARE6        OUT_BINARY      LOAD6           SHARE6 0 sw
SSHARE7        OUT_BINARY      LOAD7           SHARE7 0 sw
SSHARE8        OUT_BINARY      LOAD8           SHARE8 0 sw
SSHARE9        OUT_BINARY      LOAD9           SHARE9 0 sw

* full load at every event
XFULL          VDD 0 IBIAS_FULL VREF_IN OUT_FULL V1_FULL refbuf_stage_vref
CDECOUPLEFULL  OUT_FULL        0               100p
VSHARE         SHARE           0               PULSE(0 1 2u  1n 1n 4.7u 5u)
CLOADFULL      LOAD_FULL       0               5.12p
SCHARGEFULL    LOAD_FULL       0               CHARGE 0 sw
SSHAREFULL     OUT_FULL        LOAD_FULL       SHARE  0 sw

.control
set num_threads=1
tran 2n 52u 0 @STEP@
linearize v(out_binary) v(out_full)

* ten events; level from the first, residual from the second
let step = 2n
let first = 2u
let period = 5u
let events = 10
foreach pattern binary full
  let out = v(out_{$pattern})
  let idle = out[floor(first/step + 0.5) - 1]
  let level = 0
  let residual = 0
  let event = 0
  while event < events
    let start = floor((first + event*period)/step + 0.5)
    let settled = start + floor(2u/step + 0.5)
    let stop = start + floor(period/step + 0.5) - 1
    let final = out[stop]
    let window = out[settled, stop]
    let level = max(level, max(vecmax(window) - idle, idle - vecmin(window)))
    if event > 0
      let residual = max(residual, max(vecmax(window) - final, final - vecmin(window)))
    end
    let event = event + 1
  end
  let level_mv = level * 1e3
  let residual_mv = residual * 1e3
  let drift_mv = (final - idle) * 1e3
  echo "level_{$pattern}_mv = $&level_mv"
  echo "residual_{$pattern}_mv = $&residual_mv"
  echo "drift_{$pattern}_mv = $&drift_mv"
end
.endc
.end
