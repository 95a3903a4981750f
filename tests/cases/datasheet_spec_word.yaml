# =============================================================================
# datasheet_spec_word.yaml  Datasheet whose supply current spec is a word
# =============================================================================

name: spec_word
description: A word where the spec of the supply current belongs
cace_format: 5.2
PDK: sky130A

default_conditions:
  vdd:
    unit: V
    typical: 3.3

parameters:
  supply_current:
    unit: uA
    spec: tight
