[[cell]]
name = "mixer"
parasitics = "c"

[[cell]]
name = "mixer_core"
parasitics = "rc"
