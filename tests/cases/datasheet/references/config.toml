include = "limits.toml"

[[bench]]
name = "twotone"
deck = "twotone.sp"

[[bench]]
name = "compression"
deck = "compression.sp"

[[bench]]
name = "noise"
command = "noise"
