include = "signoff/asap7.limits.toml"
[[corner]
name = "tt"
