[[cell]]
name = "mixer_core"
parasitics "rc"
