# a changed copy of a bench, on the project's cells and corners

include = "signoff/skitile.toml"

# point deck at the copy with -D deck=PATH
[vars]
deck = "benches/pair.sp"

[[bench]]
name = "copy"
deck = "$deck"
