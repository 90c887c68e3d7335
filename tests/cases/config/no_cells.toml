include = "signoff/asap7.limits.toml"
name = "no_cells_case"

[[corner]]
name = "tt"
lib = ["build/lib/quvana_asap7_R_tt.lib"]

[library]
cells = []
