# =============================================================================
# doctables_limits.toml  Small limits file for the datasheet tables
# =============================================================================
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 3.0
temp    = 125

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 3.6
temp    = -40

[[spec]]
name      = "vref_offset"
figure    = "dc.vref_offset_mv"
min       = -3.0
max       = 3.0
unit      = "mV"
samples   = 40
statistic = "3sigma"
about     = "VREF_OUT minus VREF_IN, mean and 3 sigma of 40 mismatch samples"

[[spec]]
name   = "vref_offset_pvt"
figure = "dc.vref_offset_mv"
min    = -3.0
max    = 3.0
unit   = "mV"

[[spec]]
name   = "vref_ota_gain"
figure = "ota.vref_gain_db"
min    = 60.0
unit   = "dB"

[[spec]]
name   = "supply_current"
figure = "dc.idd_ua"
max    = 80.0
unit   = "uA"

[[spec]]
name    = "core_area"
figure  = "$core.area_um2"
max     = 100000.0
unit    = "um2"
stretch = true
