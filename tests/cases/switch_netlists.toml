# bench switch on netlists of the two switches that a test writes, such as extracted ones with changed devices

include = "signoff/skitile.limits.toml"

# point netlists at the folder with -D netlists=PATH and run with --schematic
[vars]
netlists = "build/netlists"

[library]
layout = ""
schematic = "$netlists/{cell}.spice"

[[cell]]
name = "switch_n16"
ports = "D G S B"

[[cell]]
name = "switch_p34"
ports = "D G S B"

[[bench]]
name = "switch"
deck = "benches/switch.sp"
