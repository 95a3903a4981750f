# =============================================================================
# datasheet_parameters_word.yaml  Datasheet whose parameters are one number
# =============================================================================

name: parameters_word
description: A number where the table of parameters belongs
cace_format: 5.2
PDK: sky130A

default_conditions:
  vdd:
    unit: V
    typical: 3.3

parameters: 5
