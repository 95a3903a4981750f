* vref_loaded_offset: VREF offset unloaded and under a periodic full load
* =============================================================================
* vref_loaded_offset.sp  VREF offset with and without load
* =============================================================================
* Average load current 5.12 pF x 1.0 V / 5 us = 1.02 uA on I4 = 18 uA.
* At 398 K, UT = 34.31 mV; with n = 1.3 the follower shift
* n UT ln(1 + 1.02 / 18) comes to 2.47 mV, the pin lower under load.
* The finals need not move: N2 is back at I4 before each event.  With the
* gate of N2 held, the same term with the true n bounds the shift of the
* mean over one period, since the mean of exp is at least exp of the mean.

.lib @MODELS@ @PROCESS@
.include @NETLIST@
.option temp=@TEMP@
.options method=gear reltol=1e-5

* supplies and inputs
VDD            VDD             0               @VDD@
VREFIN         VREF_IN         0               1.0
IBIAS          VDD             IBIAS           1u

* load at 0 V every 5 us from 2 us
VSHARE         SHARE           0               PULSE(0 1 2u    1n 1n 4.7u 5u)
VCHARGE        CHARGE          0               PULSE(1 0 1.95u 1n 1n 4.8u 5u)
.model sw sw vt=0.5 vh=0.1 ron=100 roff=1e12

X1             VDD 0 IBIAS VREF_IN OUT V1 refbuf_stage_vref
CDECOUPLE      OUT             0               100p
CLOAD          LOAD            0               5.12p
SCHARGE        LOAD            0               CHARGE 0 sw
SSHARE         OUT             LOAD            SHARE  0 sw

.control
set num_threads=1
op
let unloaded_mv = 1000 * (v(out) - v(vref_in))
let i4_ua = 18e6 * @m.x1.xn4_1.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "unloaded_mv = $&unloaded_mv"
echo "i4_ua = $&i4_ua"
set unloaded = "$&unloaded_mv"

tran 2n 42u 0 @STEP@
linearize v(out)

* finals of the last four of eight events
let step = 2n
let first = 2u
let period = 5u
let events = 8
let event = events - 4
while event < events
  let start = floor((first + event*period)/step + 0.5)
  let stop = start + floor(period/step + 0.5) - 1
  let loaded_mv = 1000 * (v(out)[stop] - 1.0)
  let number = event + 1
  echo "final_{$&number}_mv = $&loaded_mv"
  let event = event + 1
end
let shift_mv = loaded_mv - ($unloaded)
let mean_shift_mv = 1000 * (mean(v(out)[start, stop]) - 1.0) - ($unloaded)
echo "loaded_mv = $&loaded_mv"
echo "shift_mv = $&shift_mv"
echo "mean_shift_mv = $&mean_shift_mv"
.endc
.end
