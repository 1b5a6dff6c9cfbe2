* trip
.option seed=3 reltol=1e-4
.temp 27
.include cells.spice
