* trip
.option seed=11 reltol=1e-4
.temp 27
.include cells.spice
