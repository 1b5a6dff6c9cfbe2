* trip
.option seed=9 reltol=1e-4
.temp 27
.include cells.spice
