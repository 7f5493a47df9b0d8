# Crossings of the specification's ranges beyond the three signoff corners, run by `make crossings`
# outside CI. Each block's shortest bench is simulated once at each of them.
include = "signoff/lanca.toml"
name = "lanca_crossings"

[[corner]]
name = "ss_hv_cold"
process = "ss"
vdd = 1.9
temp = 0

[[corner]]
name = "ff_lv_hot"
process = "ff"
vdd = 1.7
temp = 70

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.7
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.9
temp = 70
res = "high"
cap = "high"
