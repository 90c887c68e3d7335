include = "signoff/asap7.limits.toml"
name = "stray_lib_case"

[[corner]]
name = "tt"
lib = ["build/lib/quvana_asap7_R_tt.lib", "build/lib/quvana_asap7_L_tt.lib"]

[library]
cells = ["INVx8_ASAP7_75t_R"]
