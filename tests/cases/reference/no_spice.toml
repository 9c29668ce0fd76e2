include = "signoff/circtrimfilter.limits.toml"

[library]
cells = ["bias"]
