include = "signoff/asap7.limits.toml"
name = "gate_rvt_tt_case"

[[corner]]
name = "tt"
lib = ["build/lib/quvana_asap7_R_tt.lib"]

[library]
cells = ["INVx8_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"]
