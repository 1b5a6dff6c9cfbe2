* trip
.option seed=12 reltol=1e-4
.temp 27
.include cells.spice
