[[cell]]
name = "mixer_core"
parasitics = "rc"

[[cell]]
name = "mixer"
parasitics = "c"
