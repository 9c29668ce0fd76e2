include = "signoff/circtrimfilter.limits.toml"

[spice]
options = "method=trap reltol=1e-4"
