# limit_spread.toml : ideal block figures with a mismatch spread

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

[spread]
pin_offset_v    = 0.0
floor_a         = 0.0
return_error    = 0.003
reference_error = 0.004
comparator_a    = 0.0

[replica]
avt_v_um      = 0.0
width_um      = 8
length_um     = 1
replica_units = 2
pass_units    = 500
