# =============================================================================
# dual_refbuf.yaml  CACE datasheet of the dual reference buffer
# =============================================================================
# The conditions are the inputs of Didas; the parameters hold the rows of the
# locked limits file with the same limits, a stretch row as fail: false.
# Their templates are not set up yet, so CACE reads this file but cannot run
# it; signoff/dual_refbuf.toml runs the same benches.

name: dual_refbuf
description: Buffered dual reference, VREF_OUT at VREF_IN and VCM at VREF_OUT/2, for the capacitor DAC of a 10-bit SAR ADC
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace/netlist
  runs: build/cace/runs
  templates: cace/templates

pins:
  VDD:
    display: VDD
    description: Supply, 3.0 V to 3.6 V
    type: power
    direction: inout
    Vmin: 3.0
    Vmax: 3.6
  VSS:
    display: VSS
    description: Ground and substrate tie
    type: ground
    direction: inout
  IBIAS:
    display: IBIAS
    description: Bias current into the block, 1 uA nominal, 0.9 uA to 1.1 uA
    type: signal
    direction: input
  VREF_IN:
    display: VREF_IN
    description: 1.0 V reference from the bandgap
    type: signal
    direction: input
  VREF_OUT:
    display: VREF_OUT
    description: Buffered VREF_IN
    type: signal
    direction: output
  VCM:
    display: VCM
    description: VREF_OUT/2
    type: signal
    direction: output

default_conditions:
  vdd:
    display: VDD
    description: Supply voltage
    unit: V
    minimum: 3.0
    typical: 3.3
    maximum: 3.6
  temperature:
    display: Temperature
    description: Junction temperature
    unit: °C
    minimum: -40
    typical: 27
    maximum: 125
  corner:
    display: Corner
    description: Process corner
    enumerate: [tt, ss, ff, sf, fs]
  vref_in:
    display: VREF_IN
    description: Ideal reference input
    unit: V
    typical: 1.0
  ibias:
    display: IBIAS
    description: Bias input current
    unit: uA
    minimum: 0.9
    typical: 1.0
    maximum: 1.1
  dac_unit_cap:
    display: DAC unit
    description: Unit capacitor of the DAC
    unit: fF
    typical: 10
  vref_load_units:
    display: VREF_OUT load
    description: DAC units switched onto VREF_OUT at the largest event
    typical: 512
  vcm_load_units:
    display: VCM load
    description: DAC units switched onto VCM at the largest event
    typical: 512
  vref_precharge:
    display: VREF_OUT load precharge
    description: Levels the VREF_OUT load holds before it is switched on
    unit: V
    enumerate: [0.0]
  vcm_precharge:
    display: VCM load precharge
    description: Levels the VCM load holds before it is switched on
    unit: V
    enumerate: [0.0, 1.0]
  period:
    display: Bit cycle
    description: Time from one DAC event to the next
    unit: us
    typical: 5
  settle_time:
    display: Settling window
    description: Time from a DAC event to the comparator decision
    unit: us
    typical: 2
  resolution:
    display: Resolution
    description: Resolution of the ADC
    unit: bit
    typical: 10
  decoupling:
    display: Decoupling
    description: MIM decoupling on each output
    unit: pF
    typical: 100

parameters:
  vref_offset:
    display: VREF_OUT offset, 40 samples
    description: VREF_OUT minus VREF_IN, mean and 3 sigma of 40 mismatch samples
    unit: mV
    spec:
      vref_offset_mv:
        minimum:
          value: -3.0
          fail: true
        maximum:
          value: 3.0
          fail: true
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [vref_offset_mv]
    conditions:
      iterations:
        typical: 40

  vref_offset_pvt:
    display: VREF_OUT offset
    description: VREF_OUT minus VREF_IN without mismatch
    unit: mV
    spec:
      vref_offset_mv:
        minimum:
          value: -3.0
          fail: true
        maximum:
          value: 3.0
          fail: true
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [vref_offset_mv]

  vcm_error:
    display: VCM error, 40 samples
    description: VCM minus VREF_OUT/2, mean and 3 sigma of 40 mismatch samples
    unit: mV
    spec:
      vcm_error_mv:
        minimum:
          value: -3.0
          fail: true
        maximum:
          value: 3.0
          fail: true
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [vcm_error_mv]
    conditions:
      iterations:
        typical: 40

  vcm_error_pvt:
    display: VCM error
    description: VCM minus VREF_OUT/2 without mismatch
    unit: mV
    spec:
      vcm_error_mv:
        minimum:
          value: -3.0
          fail: true
        maximum:
          value: 3.0
          fail: true
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [vcm_error_mv]

  vref_ota_gain:
    display: VREF OTA gain
    description: VREF OTA open-loop gain at 1 Hz, v(G)/(v(VREF_IN) - v(V1)), in the closed loop
    unit: dB
    spec:
      vref_gain_db:
        minimum:
          value: 60.0
          fail: true
    tool:
      ngspice:
        template: ota.sch
        format: ascii
        suffix: .data
        variables: [vref_gain_db]

  vcm_ota_gain:
    display: VCM OTA gain
    description: VCM OTA open-loop gain at 1 Hz, v(G)/(v(input) - v(V1)), in the closed loop
    unit: dB
    spec:
      vcm_gain_db:
        minimum:
          value: 60.0
          fail: true
    tool:
      ngspice:
        template: ota.sch
        format: ascii
        suffix: .data
        variables: [vcm_gain_db]

  vref_settle:
    display: VREF_OUT residual
    description: Largest |VREF_OUT - final| from 2 us after 512 x 10 fF at 0 V is switched on, to the next switch 5 us later
    unit: mV
    spec:
      vref_residual_mv:
        maximum:
          value: 0.49
          fail: true
    tool:
      ngspice:
        template: settle.sch
        format: ascii
        suffix: .data
        variables: [vref_residual_mv]

  vref_psrr_200k:
    display: VREF_OUT PSRR at 200 kHz
    description: VREF_OUT over VDD ripple at 200 kHz
    unit: dB
    spec:
      vref_200k_db:
        maximum:
          value: -40.0
          fail: true
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [vref_200k_db]

  vcm_psrr_200k:
    display: VCM PSRR at 200 kHz
    description: VCM over VDD ripple at 200 kHz
    unit: dB
    spec:
      vcm_200k_db:
        maximum:
          value: -40.0
          fail: true
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [vcm_200k_db]

  supply_current:
    display: Supply current
    description: Total current from VDD, bias included
    unit: uA
    spec:
      idd_ua:
        maximum:
          value: 80.0
          fail: true
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [idd_ua]

  vref_psrr_dc:
    display: VREF_OUT PSRR at DC
    description: VREF_OUT over VDD at DC
    unit: dB
    spec:
      vref_dc_db:
        maximum:
          value: -60.0
          fail: false
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [vref_dc_db]

  vcm_psrr_dc:
    display: VCM PSRR at DC
    description: VCM over VDD at DC
    unit: dB
    spec:
      vcm_dc_db:
        maximum:
          value: -60.0
          fail: false
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [vcm_dc_db]

  vref_noise:
    display: VREF_OUT noise
    description: VREF_OUT noise integrated from 1 Hz to 200 kHz
    unit: uV
    spec:
      vref_uvrms:
        maximum:
          value: 100.0
          fail: false
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [vref_uvrms]

  vcm_noise:
    display: VCM noise
    description: VCM noise integrated from 1 Hz to 200 kHz
    unit: uV
    spec:
      vcm_uvrms:
        maximum:
          value: 100.0
          fail: false
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [vcm_uvrms]

  vcm_settle:
    display: VCM residual
    description: Largest |VCM - final| from 2 us after the DAC load is switched on, to the next switch
    unit: mV
    spec:
      vcm_residual_mv:
        maximum:
          value: 0.49
          fail: false
    tool:
      ngspice:
        template: settle.sch
        format: ascii
        suffix: .data
        variables: [vcm_residual_mv]

  vref_offset_loaded:
    display: VREF_OUT loaded offset
    description: Final VREF_OUT minus VREF_IN under the switching DAC load
    unit: mV
    spec:
      vref_offset_mv:
        minimum:
          value: -3.0
          fail: false
        maximum:
          value: 3.0
          fail: false
    tool:
      ngspice:
        template: settle.sch
        format: ascii
        suffix: .data
        variables: [vref_offset_mv]

  core_area:
    display: Core area
    description: Layout area without the decoupling capacitors
    unit: µm²
    spec:
      area:
        maximum:
          value: 100000.0
          fail: false
    tool:
      magic_area
