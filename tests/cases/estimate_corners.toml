# The locked corners alone, which the estimate tests write figures for
include = "signoff/pulser.limits.toml"
