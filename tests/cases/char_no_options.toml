# test fixture: a configuration whose [spice] table states no options
name = "pts-no-options"
[spice]
include = []
