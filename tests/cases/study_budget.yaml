# =============================================================================
# study_budget.yaml  Budget inputs of the sub-nW reference study's case
# =============================================================================
# VREFP at 0.4 V sees loads coming from VREFCM at 0.2 V, and VREFCM at 0.2 V
# sees loads from 0 V and 0.4 V, so both steps are 0.2 V.

name: study_budget
description: The worked budget of the sub-nW reference study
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
