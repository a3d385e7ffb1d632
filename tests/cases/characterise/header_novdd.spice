* tt
.include /nowhere/models.spice
.temp 27
