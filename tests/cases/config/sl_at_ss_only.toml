include = "signoff/asap7.limits.toml"
name = "sl_at_ss_only_case"

[[corner]]
name = "tt"
lib = ["build/lib/quvana_asap7_R_tt.lib"]

[[corner]]
name = "ss"
lib = ["build/lib/quvana_asap7_SL_ss.lib", "build/lib/quvana_asap7_R_ss.lib"]

[library]
cells = ["INVx8_ASAP7_75t_R", "INVx8_ASAP7_75t_SL"]
