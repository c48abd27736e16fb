* a corner header as signoff writes it, less the models
.option seed=1 klu
.temp 27
.param vdd=5.0
.param vref=1.25
.param ibias=1e-06
