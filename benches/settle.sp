* settle: recovery of both outputs of the top cell after the DAC load is switched on
* =============================================================================
* settle.sp  Recovery of VREF_OUT and VCM of the top cell under the DAC load
* =============================================================================
* Eight events, one every 5 us from 2 us, on two top cells, each output
* decoupled by its own MIM array alone.  Cell A takes the full load at 0 V
* on VREF_OUT and a load at 0 V on VCM, cell B a load that changes in size
* on VREF_OUT and a load at 1.0 V on VCM.  Ideal switches stand in for the
* DAC's.  The DAC load of a full event is cload, and the smaller events are
* binary parts of it.  benches/settle.tcl reads settle.dat and prints the
* figures.

.include xschem/dual_refbuf.spice
.param vdd=3.3
.param ibias=1u
.param cload=5.12p

.options method=gear reltol=1e-5

* supplies and inputs
VDD        VDD          0  {vdd}
VREFIN     VREF_IN      0  1.0
VHIGH      PRECHARGE    0  1.0
IBIASA     VDD          IBIAS_A  {ibias}
IBIASB     VDD          IBIAS_B  {ibias}

* switch phases, precharge between events
VSHARE     SHARE        0  PULSE(0 1 2u    1n 1n 4.7u 5u)
VCHARGE    CHARGE       0  PULSE(1 0 1.95u 1n 1n 4.8u 5u)
.model sw sw vt=0.5 vh=0.1 ron=100 roff=1e12

* Each DAC load is one kit MIM whose W = L give the load's value at tt,
* 2 fF/um2 x (W + 0.15 um)^2, so that it moves with the capacitor corner
* as a MIM array of the same process would.  The model takes the 50 um side
* of the 5.12 pF load, past the 30 um of a drawn finger.
.func mim_side(c) {sqrt(c / 2e-15) - 0.15}

* top cell A
XA         VDD 0 IBIAS_A VREF_IN OUT_FULL OUT_LOW dual_refbuf

* VREF_OUT with 512 x 10 fF at 0 V at every event
XCLOADFULL LOAD_FULL    0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload)} L={mim_side(cload)}
SCHFULL    LOAD_FULL    0        CHARGE 0 sw
SSHFULL    OUT_FULL     LOAD_FULL SHARE 0 sw

* VCM with a load precharged to 0 V
XCLOADLOW  LOAD_LOW     0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload)} L={mim_side(cload)}
SCHLOW     LOAD_LOW     0        CHARGE 0 sw
SSHLOW     OUT_LOW      LOAD_LOW SHARE  0 sw

* top cell B
XB         VDD 0 IBIAS_B VREF_IN OUT_STEP OUT_HIGH dual_refbuf

* VREF_OUT with a load that changes in size from event to event
VSTEP0     STEP0        0  PULSE(0 1 2u  1n 1n 4.7u 1)
VSTEP1     STEP1        0  PULSE(0 1 7u  1n 1n 4.7u 1)
VSTEP2     STEP2        0  PULSE(0 1 12u 1n 1n 4.7u 1)
VSTEP3     STEP3        0  PULSE(0 1 17u 1n 1n 4.7u 1)
VSTEP4     STEP4        0  PULSE(0 1 22u 1n 1n 4.7u 1)
VSTEP5     STEP5        0  PULSE(0 1 27u 1n 1n 4.7u 1)
VSTEP6     STEP6        0  PULSE(0 1 32u 1n 1n 4.7u 1)
VSTEP7     STEP7        0  PULSE(0 1 37u 1n 1n 4.7u 1)
XCSTEP0    LOAD_STEP0   0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload)} L={mim_side(cload)}
XCSTEP1    LOAD_STEP1   0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload)} L={mim_side(cload)}
XCSTEP2    LOAD_STEP2   0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload)} L={mim_side(cload)}
XCSTEP3    LOAD_STEP3   0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload / 16)} L={mim_side(cload / 16)}
XCSTEP4    LOAD_STEP4   0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload / 2)} L={mim_side(cload / 2)}
XCSTEP5    LOAD_STEP5   0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload / 64)} L={mim_side(cload / 64)}
XCSTEP6    LOAD_STEP6   0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload / 4)} L={mim_side(cload / 4)}
XCSTEP7    LOAD_STEP7   0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload / 256)} L={mim_side(cload / 256)}
SCHSTEP0   LOAD_STEP0   0  CHARGE 0 sw
SCHSTEP1   LOAD_STEP1   0  CHARGE 0 sw
SCHSTEP2   LOAD_STEP2   0  CHARGE 0 sw
SCHSTEP3   LOAD_STEP3   0  CHARGE 0 sw
SCHSTEP4   LOAD_STEP4   0  CHARGE 0 sw
SCHSTEP5   LOAD_STEP5   0  CHARGE 0 sw
SCHSTEP6   LOAD_STEP6   0  CHARGE 0 sw
SCHSTEP7   LOAD_STEP7   0  CHARGE 0 sw
SSHSTEP0   OUT_STEP     LOAD_STEP0 STEP0 0 sw
SSHSTEP1   OUT_STEP     LOAD_STEP1 STEP1 0 sw
SSHSTEP2   OUT_STEP     LOAD_STEP2 STEP2 0 sw
SSHSTEP3   OUT_STEP     LOAD_STEP3 STEP3 0 sw
SSHSTEP4   OUT_STEP     LOAD_STEP4 STEP4 0 sw
SSHSTEP5   OUT_STEP     LOAD_STEP5 STEP5 0 sw
SSHSTEP6   OUT_STEP     LOAD_STEP6 STEP6 0 sw
SSHSTEP7   OUT_STEP     LOAD_STEP7 STEP7 0 sw

* VCM with a load precharged to 1.0 V
XCLOADHIGH LOAD_HIGH    0  sky130_fd_pr__cap_mim_m3_1 W={mim_side(cload)} L={mim_side(cload)}
SCHHIGH    LOAD_HIGH    PRECHARGE CHARGE 0 sw
SSHHIGH    OUT_HIGH     LOAD_HIGH SHARE  0 sw

* The operating point starts from the levels of the outputs, the divider
* mid-point and both V1 nodes.  Newton iteration from these alone does not
* converge at the corners, so ngspice goes on to gmin stepping, which they
* steer towards the intended state.  Steps of more than 10 V are damped
* because an undamped step of gmin stepping can throw a divider segment
* kilovolts out, where the body of the kit's res_xhigh_po falls through zero
* resistance, and the next step overflows into an ngspice error.  Even so an
* odd mismatch sample can end on a state with a stage off; the control block
* then takes the state that a power-up from zero reaches.
.nodeset v(out_full)=1.0 v(out_low)=0.5 v(xa.xcore.mid)=0.5 v(xa.xcore.v1_vref)=1.0 v(xa.xcore.v1_vcm)=0.5
.nodeset v(out_step)=1.0 v(out_high)=0.5 v(xb.xcore.mid)=0.5 v(xb.xcore.v1_vref)=1.0 v(xb.xcore.v1_vcm)=0.5
.options nodedamping=1

.control
set num_threads=1
op
if abs(v(out_full) - 1.0) > 0.05 | abs(v(out_low) - 0.5) > 0.05 | abs(v(out_step) - 1.0) > 0.05 | abs(v(out_high) - 0.5) > 0.05
  optran 0 0 0 1u 1m 0
  op
end
tran 2n 42u 0 20n
linearize v(share) v(vref_in) v(out_full) v(out_step) v(out_low) v(out_high)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata settle.dat v(share) v(vref_in) v(out_full) v(out_step) v(out_low) v(out_high)
.endc
.end
