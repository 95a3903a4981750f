# =============================================================================
# datasheet_supply_no_corner.yaml  A supply_current limit without kit or corner
# =============================================================================

name: supply_no_corner
description: The study's budget inputs with a supply current limit
cace_format: 5.2

default_conditions:
  vref_in:
    unit: V
    typical: 0.4
  dac_unit_cap:
    unit: fF
    typical: 3
  vref_load_units:
    typical: 256
  vcm_load_units:
    typical: 1024
  vref_precharge:
    unit: V
    enumerate: [0.2]
  vcm_precharge:
    unit: V
    enumerate: [0.0, 0.4]
  settle_time:
    unit: us
    typical: 35
  resolution:
    unit: bit
    typical: 9
  decoupling:
    unit: pF
    typical: 400

parameters:
  supply_current:
    display: Supply current
    description: Total current from VDD
    unit: nA
    spec:
      idd_na:
        maximum:
          value: 500.0
          fail: true
