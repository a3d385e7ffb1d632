* tt
.include /nowhere/models.spice
.option seed=1 vntol=1e-4 abstol=1e-10
.temp 27
.param vdd=1.8
