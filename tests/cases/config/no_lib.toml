include = "signoff/asap7.limits.toml"
name = "no_lib_case"

[library]
cells = ["INVx8_ASAP7_75t_R"]
