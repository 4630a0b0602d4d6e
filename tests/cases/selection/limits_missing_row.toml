# ==============================================================================
# limits_missing_row.toml  Limit rows without write_time
# ==============================================================================

[[spec]]
name   = "read_access"
figure = "read_access.t_read_ns"
max    = 2.5

[[spec]]
name    = "read_access_stretch"
figure  = "read_access.t_read_ns"
max     = 2.0
stretch = true

[[spec]]
name   = "rbl_margin"
figure = "rbl_margin.margin_mv"
min    = 300

[[spec]]
name   = "hold_snm"
figure = "hold_snm.snm_mv"
min    = 200

[[spec]]
name   = "leakage_saving"
figure = "leakage_model.saving_pct"
min    = 50

[[spec]]
name    = "leakage_saving_stretch"
figure  = "leakage_model.saving_pct"
min     = 65
stretch = true
