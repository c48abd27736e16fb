# limit_spread.toml : ideal block figures and two threshold steps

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
replica_gm_per_a = 0.0

[kit]
avt_nfet_v_um = 0.010
avt_pfet_v_um = 0.012
step_v        = 1e-3

[replica]
width_um      = 8
length_um     = 1
replica_units = 2
pass_units    = 500

# 1 mV of threshold spread each (12 mV um over 144 um2, 10 mV um over 100 um2)
[[device]]
name        = "xlb.xp5"
bench       = "buffer"
kind        = "pfet"
w_um        = 16
l_um        = 9
mult        = 1
vpin_v      = 1.25
ifollower_a = 16e-6
iref_a      = 8.024e-6

[[device]]
name        = "xls.xnb2"
bench       = "comparator"
kind        = "nfet"
w_um        = 25
l_um        = 4
mult        = 1
irep_trip_a = 188.752e-6
ixnb2_a     = 188.752e-6
