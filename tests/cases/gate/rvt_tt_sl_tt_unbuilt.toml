include = "signoff/asap7.limits.toml"
name = "gate_sl_unbuilt_case"

[[corner]]
name = "tt"
lib = ["build/lib/quvana_asap7_R_tt.lib"]

[library]
cells = ["INVx8_ASAP7_75t_R", "INVx8_ASAP7_75t_SL"]
