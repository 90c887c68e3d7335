include = "tests/cases/config/nokit.limits.toml"
name = "nokit_case"

[[corner]]
name = "tt"
lib = ["build/lib/quvana_nokit_R_tt.lib"]

[library]
cells = ["INVx8_ASAP7_75t_R"]
