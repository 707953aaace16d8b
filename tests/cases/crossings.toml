# ----------------------------------------------------------------------------
# crossings.toml    Two corners for the crossing report tests
# ----------------------------------------------------------------------------

kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.71
temp    = 85
res     = "high"
cap     = "high"

[[bench]]
name = "buffer"
