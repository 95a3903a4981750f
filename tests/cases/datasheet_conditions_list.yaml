# =============================================================================
# datasheet_conditions_list.yaml  Datasheet whose conditions are a list
# =============================================================================

name: conditions_list
description: A list where the table of conditions belongs
cace_format: 5.2
PDK: sky130A

default_conditions: [a, b, c]
