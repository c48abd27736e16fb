# limit_ideal.toml : block figures with every error term at zero

corner = "tt"

[buffer]
vref_v      = 1.25
vpin_v      = 1.25
rext_ohm    = 83333.3333333
ifollower_a = 16e-6
iref_a      = 8e-6

[comparator]
iref_a      = 8e-6
ixnb2_a     = 188e-6
irep_trip_a = 188e-6
vrdrain_v   = 0.84

[array]
irep_a           = 188e-6
ipass_a          = 47e-3
replica_gm_per_a = 2.0
