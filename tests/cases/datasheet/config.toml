include = "limits.toml"

[[bench]]
name = "conversion"
deck = "conversion.sp"

[[bench]]
name = "lo_only"
deck = "lo_only.sp"

[[bench]]
name = "noise"
command = "noise"
