# limit_errors.toml : one error term of each block, all unequal

corner = "tt"

[buffer]
vref_v      = 1.25
vpin_v      = 1.2625
rext_ohm    = 83333.3333333
ifollower_a = 16.35e-6
iref_a      = 8.25675e-6

[comparator]
iref_a      = 8e-6
ixnb2_a     = 186.12e-6
irep_trip_a = 187.12e-6
vrdrain_v   = 0.84

[array]
irep_a           = 187.12e-6
ipass_a          = 47.734693877551e-3
replica_gm_per_a = 2.0
