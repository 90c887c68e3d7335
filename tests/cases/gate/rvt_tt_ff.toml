include = "signoff/asap7.limits.toml"
name = "gate_rvt_tt_ff_case"

[[corner]]
name = "tt"
lib = ["build/lib/quvana_asap7_R_tt.lib"]

[[corner]]
name = "ff"
lib = ["build/lib/quvana_asap7_R_ff.lib"]

[[corner]]
name = "ss"

[library]
cells = ["INVx8_ASAP7_75t_R"]
