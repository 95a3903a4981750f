# =============================================================================
# doctables_config.toml  Small sign-off configuration with IBIAS rows
# =============================================================================

include = "signoff/dual_refbuf.limits.toml"
name    = "dual_refbuf"

[vars]
core = "dual_refbuf_core"

[[rebuilt]]
committed = "doc/tables/*.rst"
built     = "build/doc/tables/*.rst"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[spec]]
name   = "vref_settle_ibias_low"
figure = "settle.vref_residual_mv"   # the low end of the IBIAS range
max    = 0.49
unit   = "mV"
at     = {ibias = "0.9u"}
about  = "Residual with # in the text, at 0.9 uA"

[[spec]]
name    = "vref_psrr_ibias"
figure  = "psrr.vref_200k_db"
max     = -40
unit    = "dB"
at      = {ibias = ["0.9u",
                    "1.1u"]}
corners = ["tt", "ss_hot",
           "ff_cold"]
reason  = "the IBIAS range ends at every corner of the limits"
