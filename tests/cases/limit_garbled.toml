# limit_garbled.toml : a parameter file cut off in the middle

[buffer]
vref_v = 1.25
vpin_v = 
