include = "signoff/asap7.limits.toml"
name = "two_flavours_case"

[[corner]]
name = "tt"
lib = ["build/lib/quvana_asap7_R_tt.lib", "build/lib/quvana_asap7_SL_tt.lib"]

[[corner]]
name = "ss"
lib = ["build/lib/quvana_asap7_R_ss.lib", "build/lib/quvana_asap7_SL_ss.lib"]

[library]
cells = ["INVx8_ASAP7_75t_R", "INVx8_ASAP7_75t_SL", "NAND2xp33_ASAP7_75t_R"]
