* trip
.option seed=2 reltol=1e-4
.temp 27
.include cells.spice
